# iq bench: Ib and Qb lanes early at the pins

## 1. What failed

The iq_error_corners row asks for every pin spacing within +-2 deg. The iq
bench gave -2.302 deg at tt and -2.005 deg at fast (Q to Ib, 2.05 GHz,
extracted divider, no mismatch), and the Qb to I spacing reads +2.2 to
+2.5 deg at all three corners. The divider alone gives 0.27 deg at tt at the
same frequency in the quadrature bench.

## 2. Where the error arises

The spacings between lanes of the same kind (I to Q, Ib to Qb) stay within
0.9 deg, while both complement lanes run about 2.3 deg early against I and Q.
A 22 ns run at tt (4.0 GHz point, judged from 16 ns) saved every stage of
the path, and the spacings at each stage are listed below. Differential
signals are read at their zero crossings, single-ended ones at their own
mid-swing, with Ib and Qb taken as the inverted I and Q ahead of the C2C.

| Stage | I to Q | Q to Ib | Ib to Qb | Qb to I |
|---|---|---|---|---|
| CML_DIV2 outputs, differential | +0.164 deg | +0.231 deg | -0.234 deg | -0.154 deg |
| OUT_GATE outputs, differential | +0.180 deg | -0.835 deg | -0.260 deg | +0.922 deg |
| C2C outputs | +0.466 deg | -2.439 deg | -0.234 deg | +2.200 deg |
| Pins, after DRV | +0.477 deg | -2.452 deg | -0.225 deg | +2.184 deg |

The divider adds little. OUT_GATE takes about 1.1 deg off the true to
complement spacing, and the C2C another 1.6 deg, while DRV adds nothing. The
gate's two outputs are not mirror images. Its outp swings from 0.605 V to
1.153 V and its outn from 0.656 V to 1.151 V, so their mid-swing levels lie
24 mV apart and the differential high time is short. The C2C senses each of
its inputs with its own inverter, and a complement lane has its inputs
swapped, so it sees the other output's shape on each side and switches at a
different point of the cycle. The lane duty cycles in the same run show the
same split (49.1 % and 48.9 % on I and Q, 50.1 % and 50.2 % on Ib and Qb).

The C2C's common-mode reference is not the cause. With the replica PMOS at
the input inverter's 4 um instead of 3 um (same run, changed in the run's
own netlist copy), Q to Ib moved only from -2.452 deg to -2.273 deg.

## 3. Cause in OUT_GATE

The divider's outputs at the gate are mirror images of each other within
2 mV, and the gate's two halves are drawn alike, yet outn bottoms out at
0.66 V while outp goes on to 0.61 V. Three effects in the gate were found,
listed by size.

1. The flop-clock pair is mirror loaded, so one drain is a diode and the
   other swings rail to rail. Its tail node then moves at the output
   frequency, and through the tail device's gate overlap it puts ripple on
   ib, which the 0.8 mA tail mirror shares. The main tail current was
   therefore larger in one half cycle than in the other. This alone accounts
   for about 2 deg at the pins.
2. The enable switch on the inp half is driven from ens, whose driver has a
   finite impedance, while the symmetry switch on the inn half had its gate
   at vdd. Ripple coupled from xp onto ens modulated the inp half alone,
   worth 0.7 deg at tt and 1.1 deg at slow.
3. The flop-clock pair's high-swing drain hangs on inp and its diode on inn,
   so inp carries the larger Miller load. This loads the divider's outputs
   unevenly and moves each of I and Q about 0.2 deg against its complement,
   with opposite signs, so it shows up in the I to Q and Ib to Qb spacings.

## 4. Trials

The trials were run in the gate bench's lane deck by hand (enable held on,
2.05 GHz from the ideal tank source, schematic divider, read from 12 ns),
which takes 30 s against the iq bench's 80 s. This deck gave -2.434 deg for
Q to Ib at tt, as close to the iq bench as needed to rank the trials. Trials
marked as such were changes in a copy of the netlist that cannot be built.
The spacings at the pins are listed below.

| Trial | Corner | I to Q | Q to Ib | Ib to Qb | Qb to I |
|---|---|---|---|---|---|
| Gate as it was | tt | +0.576 deg | -2.434 deg | -0.097 deg | +1.953 deg |
| Gate as it was | slow | +0.231 deg | -2.028 deg | -0.997 deg | +2.808 deg |
| Enable switch gate at vdd (trial) | tt | +0.591 deg | -1.752 deg | -0.104 deg | +1.264 deg |
| As above, clock pair inputs through ideal buffers (trial) | tt | +0.218 deg | -2.226 deg | +0.271 deg | +1.735 deg |
| 10 pF ideal capacitor on ib (trial) | tt | +0.547 deg | -0.396 deg | -0.197 deg | +0.046 deg |
| Clock pair tail from its own ideal bias (trial) | tt | +0.565 deg | -0.510 deg | -0.071 deg | +0.016 deg |
| 1 pF MIM capacitor on ib | tt | +0.626 deg | -0.907 deg | -0.098 deg | +0.378 deg |
| Attempt 1: tail gate filtered, 5 kOhm and 0.6 pF | tt | +0.704 deg | -0.588 deg | +0.042 deg | -0.159 deg |
| Attempt 1 | slow | +0.324 deg | -0.736 deg | -0.891 deg | +1.312 deg |
| Attempt 1 with the replica enable driver | slow | +0.358 deg | +0.550 deg | -0.903 deg | +0.004 deg |
| Attempt 2: attempt 1, replica driver and dummy clock pair | tt | +0.423 deg | -0.430 deg | +0.481 deg | -0.475 deg |
| Attempt 2 | slow | -0.257 deg | +0.260 deg | -0.291 deg | +0.292 deg |

With attempt 2 the gate's outputs in this deck swing from 0.628 V to
1.146 V on both sides at tt (0.630 V to 1.073 V at slow), and the
differential spacings at the gate are within 0.04 deg. The remaining
+-0.5 deg at the pins at tt is between the I and Q lanes and follows the
deck's ideal tank drive, since the iq bench does not show it.

The iq bench (VCO, extracted divider, schematic gates and lanes) gave the
figures below for both attempts.

| Run | Corner | I to Q | Q to Ib | Ib to Qb | Qb to I | error_deg |
|---|---|---|---|---|---|---|
| Attempt 1 | tt | +0.338 deg | -0.163 deg | -0.452 deg | +0.276 deg | -0.452 deg |
| Attempt 1 | slow | +0.398 deg | -0.651 deg | -0.845 deg | +1.098 deg | -0.845 deg |
| Attempt 1 | fast | +0.236 deg | +0.114 deg | -0.371 deg | +0.021 deg | -0.371 deg |
| Attempt 2 | tt | -0.119 deg | +0.053 deg | +0.026 deg | +0.039 deg | -0.119 deg |
| Attempt 2 | slow | -0.246 deg | +0.167 deg | -0.132 deg | +0.211 deg | -0.246 deg |
| Attempt 2 | fast | -0.142 deg | +0.062 deg | +0.007 deg | +0.073 deg | -0.142 deg |

## 5. Fix

Attempt 2 is kept. OUT_GATE now has three changes.

1. The 0.8 mA tail mirror takes its gate from the ib diode through 5 kOhm,
   with 0.6 pF on the tail side. The 3 ns time constant leaves the ripple on
   the tail's gate under a fortieth of that on ib and settles well inside
   the 12 ns that the benches allow the divider's own bias filter.
2. The always-on symmetry switch on the inn half is driven by a replica of
   the enable driver with its input held low, so both halves see the same
   drive impedance. The gate's behaviour when closed is unchanged.
3. A dummy copy of the flop-clock pair, with its inputs swapped and its
   output loaded like the flop clock, gives inn the same Miller load as inp.
   It draws another 400 uA from vdd in each gate.

The C2C is unchanged, so C2C_FB and the dummy buffer keep their behaviour.
The divider's outputs carry one more 6 um gate each.

## 6. Gate bench with the fix

The gate bench (schematic gates and lanes, extracted divider) gave the
figures below with attempt 2. The runt sweep covers 64 enable offsets each
way at 2.05 GHz, so the flop clock still settles the steering pair in the
low half period at slow.

| Corner | runt_pulses | min_pulse_pct | lane_duty_pct | duty_pct (C2C_FB, dummy) | fb_delay_ps | gate_power_mw |
|---|---|---|---|---|---|---|
| tt | 0 | 99.25 | 50.14 % | 51.24 % | 204.9 | 2.13 |
| slow | 0 | 94.57 | 50.55 % | 50.21 % | 280.8 | 1.72 |
| fast | 0 | 98.67 | 49.86 % | 50.75 % | 152.4 | 2.45 |

The worst lane duty cycle was 51.40 % (Qb at slow) before the fix. With
attempt 1 alone the bench gave 51.29 % for C2C_FB and 203.2 ps at tt, so
the dummy clock pair's extra load on the divider moves C2C_FB by under
2 ps. The dummy pair adds 0.47 mW per gate at tt.

## 7. Mismatch

Ten mismatch samples of the iq bench at tt with attempt 2 gave error_deg
from -8.76 deg to +7.97 deg with a sigma of 6.33 deg, so the iq_error row
(3 sigma within +-2 deg) is far from met. A rerun of samples 1 and 8 with
every stage saved places the error in the C2C, as listed below. The
divider's and the gate's outputs stay within 1 deg in both samples.

| Sample | Stage | I to Q | Q to Ib | Ib to Qb | Qb to I |
|---|---|---|---|---|---|
| 1 | CML_DIV2 outputs, differential | -0.028 deg | +0.057 deg | -0.042 deg | +0.011 deg |
| 1 | OUT_GATE outputs, differential | +0.663 deg | -0.238 deg | -0.918 deg | +0.491 deg |
| 1 | C2C outputs | +3.805 deg | +1.888 deg | -10.368 deg | +4.675 deg |
| 1 | Pins | +3.610 deg | +2.601 deg | -8.623 deg | +2.412 deg |
| 8 | CML_DIV2 outputs, differential | -0.565 deg | +0.439 deg | -0.599 deg | +0.725 deg |
| 8 | OUT_GATE outputs, differential | -0.564 deg | +0.188 deg | -0.588 deg | +0.964 deg |
| 8 | C2C outputs | -4.142 deg | +7.956 deg | -9.240 deg | +5.427 deg |
| 8 | Pins | -5.130 deg | +8.494 deg | -8.761 deg | +5.397 deg |

Which devices inside the C2C set the error was not measured. Each C2C
decides from two single-ended chains, each with its own level shift,
inverters and keeper, so an offset anywhere in either chain moves the lane's
edges, and 1 deg is only 1.4 ps at 2.05 GHz. The row therefore needs a C2C
whose decision is set by the differential crossing, for example a
differential pair ahead of the inverters, with its input devices sized for
offset. That is a change to the lanes and to C2C_FB and
has not been made.
