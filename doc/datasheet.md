# abbey_lc_quadrature_synth datasheet

## 1. Description

abbey_lc_quadrature_synth is a fractional-N charge-pump PLL in IHP SG13G2 at
1.2 V. An LC VCO at 3.9 to 4.1 GHz drives a static CML divide-by-two, whose I,
Q, Ib and Qb phases pass an output gate and CML-to-CMOS buffers to the four
lanes at 1.95 to 2.05 GHz. The divide-by-two also clocks a TSPC 15/16/17
multi-modulus divider, and a 7-bit DTC delays the divider's edge by the
first-order modulator's residue before it reaches the PFD. A bang-bang flop
beside the PFD, behind a trim line on clk_fb and a matched fixed line on
clk_ref, gives the sign-sign LMS and the offset servo their sign.

Every figure below names the run that made it and says whether it comes from
the schematic (kit devices with estimated wire loads), from the extracted
layout or from the real-number model. CML_DIV2 is the one drawn block, and
every bench of the synthesizer simulates its extracted layout with wiring
capacitance. The other blocks are schematics. Each section names its
sign-off run of .ci/run on a clean clone. Sections 3, 9.1 and 10 and the
detector's figures come from the run of commit fc177c0, which holds the mended
AMP_DET (section 6.3). The other sections cite the run of commit f52766f,
whose circuits differ only in AMP_DET.

## 2. Ports

The IP's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +- 5 % |
| ref_in | input | 125 MHz reference from a 50 ohm source |
| clk_i, clk_q, clk_ib, clk_qb | output | Gated quadrature clocks, 150 fF each |
| lock | output | Lock flag, cleared at once on loss of reference or amplitude |
| ref_lost | output | Loss-of-reference flag, sticky until the sequencer clears it |
| monitor_count[9:0] | output | clk_fb edges in the last 128 reference cycles |
| rst_n | input | Asynchronous reset, synchronous release |
| reg_write, reg_address[2:0], reg_wdata[15:0], reg_rdata[15:0] | bus | Register port, synchronous to clk_ref, map in section 9.2 |

## 3. Specification rows

Every row of the specification, locked for the synthesizer and for the drawn
divider, and every row that the project adds is listed below with its figure
at each corner. The figures come from the clean-clone sign-off run of commit
30c0815, in which the divider is its extracted layout in every bench and every
other block is its schematic. The margin is the distance from the worst
corner to the limit, and it is negative where the row is unmet.

| Row | Limit | tt | slow | fast | Margin | Status | Bench and view |
|---|---|---|---|---|---|---|---|
| Output low, GHz | at most 1.95 | 1.866 | 1.835 | 1.889 | 0.061 | met | vco, schematic |
| Output high, GHz | at least 2.05 | 2.102 | 2.083 | 2.111 | 0.033 | met | vco, schematic |
| Band overlap, % | at least 20 | 44.5 | 36.8 | 52.5 | 16.8 | met | vco, schematic |
| Divider sensitivity over swing | at most 0.5 | 0.022 | 0.118 | 0.035 | 0.382 | met | divider, extracted |
| Detector trip over divider minimum | at least 1 | 18.13 | 3.89 | 11.37 | 2.89 | met | divider, extracted |
| Detector with the VCO off, highest amp_ok over vdd, 60 samples at tt | at most 0.5 | 8.1e-8 | | | 0.5 | met | vcooff, extracted divider |
| Detector with the VCO off, 20 samples at slow and fast | at most 0.5 | | 7.4e-7 | 5.2e-8 | 0.5 | met | vcooff, extracted divider |
| I/Q error under mismatch, 3 sigma of 30 samples, deg | -2 to 2 | -19.51 to +20.38 | | | -18.38 | unmet, section 12 | iq, extracted divider and schematic lanes |
| I/Q error at each corner, deg | -2 to 2 | -0.154 | -0.310 | -0.179 | 1.690 | met | iq, extracted divider and schematic lanes |
| Quadrature error of the drawn divider, 3 sigma of 30 samples, deg | -2 to 2 | -1.54 to +1.00 | | | 0.46 | met | quadrature (signoff/cml_div2.toml), extracted |
| Reference spur, dBc | at most -42 | -74.9 | -69.3 | -77.0 | 27.3 | met | pump, schematic |
| DTC span, ps | at least 600 | 1035 | 1727 | 648 | 48 | met | dtc, schematic |
| Gate runt pulses | at most 0 | 0 | 0 | 0 | 0 | met | gate, schematic |
| Power, mW | at most 90, tt only | 26.2 | | | 63.8 | met | loop, schematic |
| Lock at typical | at least 1, tt only | 1 | | | 0 | met | loop, schematic |
| Lock at every corner | at least 1 | 1 | 1 | 1 | 0 | met | loop, schematic |
| Model against transistors, % | at most 20 | 49.4 | 31.5 | 19.2 | -29.4 | unmet, section 12 | loop, model and schematic |
| Integrated jitter, 10 kHz to 30 MHz, ps | at most 1.5 | 0.716 | 1.145 | 0.650 | 0.355 | met | model, estimate from schematic .noise and ISF |
| Integrated jitter, stretch, ps | at most 1.2 | 0.716 | 1.145 | 0.650 | 0.055 | stretch, met | model, estimate |
| Fractional spur after the LMS, dBc | at most -40 | -51.3 | -44.7 | -53.1 | 4.7 | met | model |
| Fractional spur, stretch, dBc | at most -45 | -51.3 | -44.7 | -53.1 | -0.3 | stretch, missed at slow | model |
| Cold start to lock, us | at most 20 | 14.47 | 14.62 | 15.71 | 4.29 | met; near an integer unmet, section 12 | model |
| Cold start at F = 2048, us | at most 20 | | 15.60 | 17.74 | 2.26 | met | model |
| Cold start at F = 2100, us | at most 20 | | 15.60 | 17.73 | 2.27 | met | model |
| Cold start at F = -2048, us | at most 20 | | 16.52 | 18.60 | 1.40 | met | model |
| Invariant failures | at most 0 | 0 | 26 | 0 | -26 | unmet, section 12 | model |
| Logic bench failures | at most 0 | 0 | | | 0 | met | logic, RTL around the model |
| Outputs unknown after reset | at most 0 | 0 | | | 0 | met | logic, RTL |
| Setup slack after routing, ns | at least 0 | | +0.327 | +2.907 | 0.327 | met | flow, routed logic |
| Hold slack after routing, ns | at least 0 | | +0.254 | +0.100 | 0.100 | met | flow, routed logic |
| Routing violations | at most 0 | 0 | | | 0 | met | flow, routed logic |
| PW_DET flag held after a 2 ns UP pulse | at least 1 | 1 | 1 | 1 | 0 | met | pwdet, schematic |
| PW_DET flags in lock and over the skew sweep | at most 0 | 0 | 0 | 0 | 0 | met | pump, schematic |
| MMD count errors | at most 0 | 0 | 0 | 0 | 0 | met | mmd, schematic |
| vtune step on a reference loss, mV | at most 50 | 11.8 | 15.3 | 9.7 | 34.7 | met | pump, schematic |
| vtune step at a release after 1 us frozen, mV | -5 to 5 | 0.42 | 0.78 | 0.50 | 4.22 | met | pump, schematic |
| Gate sweep errors | at most 0 | 0 | 0 | 0 | 0 | met | gate, schematic |
| Gate opening errors | at most 0 | 0 | 0 | 0 | 0 | met | gateopen, schematic |
| Band order errors | at most 0 | 0 | 0 | 0 | 0 | met | bands, schematic |

The two I/Q mismatch rows run 30 samples at tt only, and the two detector rows
60 samples at tt and 20 at slow and fast. The cold starts at F = 2048, 2100
and -2048 are judged at slow and fast, where the pull-in from the reset gain,
the tt value, is longest; the model bench runs them at tt too (section 9.1).
The logic bench and the reset test have no process corner, and their figures
stand in the tt column. The flow times its own slow and fast corners with a
5 % derate, and sign-off judges its worst figure once. A stretch row gates
nothing. The rows that stand unmet and every part not yet built are on the
open list (section 12).

## 4. Loop

The loop parameters at tt are listed below.

| Parameter | Value | Source |
|---|---|---|
| Pump current, UP / DN | 164.5 / 163.5 uA | pump bench, tt |
| VCO gain at mid window | 236 MHz/V | vco bench, tt |
| Division, VCO to PFD | 32.5 at N = 16.25 | |
| C1, R, C2 | 26.3 pF, 10.9 kOhm, 2.2 pF | lf.sp |
| PFD reset overlap | 339 ps | pump bench, tt |

The loop bench's figures at each corner are listed below, from the
clean-clone sign-off run of commit f52766f. Both co-simulated decks run at
trtol 7, as every analog deck does, where ngspice would otherwise drop it to 1
for a deck with XSPICE devices. The settling run puts the VCO and
dividers in behaviour, fitted to the vco bench at that corner, around the
transistor DTC, PFD, pump, filter, bang-bang detector, reference receiver and
bias, and runs 1.1 us from a 100 ps start. The ten-cycle run is the whole
transistor deck with the clk_fb logic in d_cosim, preset from a frozen whole deck and
started 100 ps from lock. The model runs on the settling run's start with that
run's VCO fit, the DTC step of the dtc bench and the pump charge and filter
measured in the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Preset band, vtune from the fit / from the frozen deck | 5, 0.729 / 0.669 V | 6, 0.622 / 0.628 V | 5, 0.658 / 0.654 V |
| Settling: worst error over the last 25 cycles, ps | 6.6 | 13.7 | 12.5 |
| Settling: frequency error, ppm | -0.3 | -6.1 | +4.5 |
| Settling: d_cosim time reversals | 0 | 1 | 33 |
| Ten cycles: first error, ps | 128.4 | 128.0 | 111.3 |
| Ten cycles: largest phase error, ps | 165.9 | 128.0 | 119.3 |
| Ten cycles: MMD cycles off their commanded modulus | 0 | 0 | 0 |
| Ten cycles: correction of the right sign in every cycle | yes | yes | yes |
| Locked | 1 | 1 | 1 |
| Model against the settling run, worst difference, % of the start | 11.6 | 10.2 | 8.2 |
| Model against the ten cycles, worst difference, % of the start | 49.5 | 36.0 | 19.2 |
| Power on transistors, mW | 26.2 | 22.4 | 30.9 |
| Loop bench CPU / wall time, s | 1406 / 986 | 1654 / 1239 | 1453 / 1048 |

The model falls behind the ten transistor cycles because the whole deck moves
less charge per ps of phase error than the charge deck measures and the VCO's
varactors load vtune with about 0.75 pF that the model's filter lacks. With
the VCO's tail filter and fast start of this run the gap at tt grew from
22.5 % (run of e202a5a) to 49.5 %. In the whole deck at tt the VCO runs
3054 ppm above the vco bench's fit at the fit's preset, against -408 and
+270 ppm at slow and fast, and its frequency falls from 4.0749 GHz in the
frozen window to 4.0576 GHz between the probe and the release. That points
to the tail's filtered bias still moving through the ten cycles, which the
model's fixed tuning curve does not follow, and the frozen preset does not
yet hold the VCO's internal bias nodes. It was not confirmed by a run with
those nodes preset. The
whole transistor loop costs about 9 s of CPU per simulated ns. Its 1.1 us run
of record at tt (make loop, commit d72771c) locked with every MMD count exact,
10.73 ps of error at the end, -7.31 ppm and 22.47 mW, in 9142 s of CPU, and is
kept in doc/runs/loop_full_tt.txt. The plot below is the settling run at tt.

![Lock transient at tt](lock_transient_tt.png)

![Tuning curves at tt](tuning_curves_tt.png)

## 5. Jitter

The integrated jitter is an estimate from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in
transient, so no figure here comes from a noiseless transient's jitter. The
model bench builds the budget at each corner (note on the jitter budget in the
model bench):

- the VCO's phase noise from its impulse sensitivity function, read from 34
  charge kicks of 10 fC into the tank and tail nodes in one transient, and from
  the `.noise` of its devices, of the tail mirror with its low-pass and of BIAS
  at 16 bias points of the cycle (schematic VCO, the schematic CML_DIV2 as its
  load);
- the pump, the filter resistor, REF_RX, the DTC at code 64, C2C_FB with the
  MMD, CML_DIV2 (extracted) and one lane (OUT_GATE, C2C, DRV), each by `.noise`
  at its own bias point along its switching edge;
- the loop from the pump, filter and VCO gain that the bench measures at that
  corner, with the 0.75 pF varactor load of the loop bench's estimate and the
  PFD's half-period delay.

Each source passes its own transfer to the output clock and is integrated over
10 kHz to 30 MHz. The model's noiseless spur records add a deterministic term,
the band-limited rms of the worst record over the fraction set, which holds
the DTC's quantisation after error feedback. It is added in power and printed
apart.

Each source's share at each corner is listed below, in ps rms at the output clock (model bench, clean-clone sign-off run of commit f52766f, schematic blocks, divider extracted, estimate).

| Source | tt | slow | fast |
|---|---|---|---|
| VCO tail mirror and its low-pass | 0.334 | 0.188 | 0.448 |
| VCO, BIAS through the tail mirror | 0.212 | 0.169 | 0.238 |
| VCO pairs and coil | 0.089 | 0.084 | 0.079 |
| Pump, on for the PFD overlap | 0.243 | 0.342 | 0.191 |
| Filter resistor | 0.108 | 0.128 | 0.093 |
| DTC at code 64 | 0.272 | 0.546 | 0.151 |
| C2C_FB and MMD | 0.069 | 0.129 | 0.050 |
| REF_RX | 0.023 | 0.038 | 0.016 |
| CML_DIV2 | 0.014 | 0.022 | 0.011 |
| Lane (OUT_GATE, C2C, DRV) | 0.078 | 0.122 | 0.053 |
| Device noise together | 0.567 | 0.732 | 0.581 |
| Model's deterministic error, worst fraction | 0.434 (F = -64) | 0.881 (F = -64) | 0.288 (F = 512) |
| Integrated jitter, jitter_ps | 0.714 | 1.145 | 0.648 |

The worst corner is slow at 1.145 ps, against 1.5 ps (met) and the stretch
row's 1.2 ps (met). The VCO pairs and coil row adds the NMOS, PMOS and coil
lines in power. The loop and the VCO figures behind the table are listed below
(same run).

| Figure | tt | slow | fast |
|---|---|---|---|
| Pump current, VCO gain at the lock point | 164.0 uA, 221 MHz/V | 162.3 uA, 230 MHz/V | 166.6 uA, 215 MHz/V |
| Crossover, phase margin with the PFD delay | 1.743 MHz, 52.2 deg | 1.907 MHz, 51.2 deg | 1.616 MHz, 50.9 deg |
| VCO L(1 MHz) / L(10 MHz) at the VCO, dBc/Hz | -103.5 / -134.4 | -107.1 / -135.4 | -101.4 / -134.3 |
| BIAS's share of the VCO at 1 MHz | 19.8 % | 32.2 % | 15.5 % |
| CPU of the VCO and loop noise runs, s | 281 + 63 | 307 + 59 | 285 + 63 |

The output clock's phase noise is 6.02 dB under the VCO's. At slow the
model's deterministic error is the largest term, because the DTC's step is
13.6 ps there.

The plot below gives the output clock's phase noise at tt by source and in total, from the same run. The deterministic term is not in it.

![Phase noise by source at tt](phase_noise_tt.png)

The VCO's tail mirror set the estimate before its mend. With the diode and
tail at L = 0.6 um and no filter, BIAS gave 85.6 % of the VCO's phase noise at
1 MHz and the budget at tt was 3.36 ps (hand run of the model bench). The
200 kOhm, 10 pF low-pass on the tail's gate, with a replica fast start for
about 0.93 us after the enable, brought L(1 MHz) at the VCO from -84.9 to
-105.3 dBc/Hz at tt (notes on the VCO tail mirror's noise and on the VCO's
phase noise).

## 6. Blocks

The block figures below come from the clean-clone sign-off run of commit
f52766f at the three corners (tt at 1.2 V and 27 C, slow at ss, 1.14 V and
125 C, fast at ff, 1.26 V and -40 C), and the detector's two rows from that of
commit fc177c0, after its offset was mended. The divider is its extracted
layout and every other block its schematic.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Output range, GHz | 1.866 to 2.102 | 1.835 to 2.083 | 1.889 to 2.111 | vco |
| Least band overlap, % | 44.5 | 36.8 | 52.5 | vco |
| VCO gain at mid window, MHz/V | 236 | 232 | 244 | vco |
| VCO swing, V differential peak (least) | 0.81 | 0.74 | 0.84 | vco |
| VCO tail, mA / power, mW | 2.26 / 2.9 | 2.16 / 2.7 | 2.39 / 3.3 | vco |
| Divider sensitivity over swing | 0.022 | 0.118 | 0.035 | divider |
| Detector trip over divider minimum | 18.13 | 3.89 | 11.37 | divider |
| Detector release after a collapse, ns | 1.22 | 1.62 | 0.89 | divider |
| Divider f_SO, GHz / current, mA | 1.97 / 6.38 | 1.78 / 5.40 | 2.09 / 6.96 | divider |
| Quadrature error, plain run, deg | -0.26 | -0.17 | -0.25 | divider |
| DTC span, ps | 1035 | 1727 | 648 | dtc |
| DTC step, ps / codes per period | 8.15 / 60.4 | 13.60 / 36.2 | 5.11 / 96.4 | dtc |
| DTC INL after a linear fit, ps | 0.99 | 1.27 | 0.52 | dtc |
| BB_TRIM span / largest step, ps | 131 / 1.20 | 212 / 1.86 | 84 / 0.79 | dtc |
| MMD count errors over 90 cycles | 0 | 0 | 0 | mmd |
| Pump UP / DN, uA | 164.5 / 163.5 | 163.1 / 161.4 | 167.0 / 166.1 | pump |
| Pump mismatch over 0.3 V to vdd - 0.3 V, % | 3.05 | 3.75 | 3.27 | pump |
| PFD reset overlap, ps | 338 | 471 | 253 | pump |
| Static offset at vdd/2 / worst over 0.45 V to vdd - 0.45 V, ps | 3.2 / 9.8 | -0.2 / -5.3 | 11.2 / 18.5 | pump |
| PW_DET lone-pulse flag / freeze on a missing edge, ps | 180 / 222 | 282 / 313 | 129 / 161 | pwdet / pump |
| Reference spur, dBc | -74.9 | -69.3 | -77.0 | pump |
| vtune step on a reference loss, mV | 11.8 | 15.3 | 9.7 | pump |
| vtune step at a release after 1 us frozen, mV | 0.42 | 0.78 | 0.50 | pump |
| Dummy node against vtune 80 ns after power-up, mV | -13.3 | -41.0 | -1.8 | pump |
| VT_WIN thresholds, V | 0.345 / 0.851 | 0.330 / 0.820 | 0.359 / 0.889 | pump |
| C2C_FB duty cycle, % | 51.29 | 50.13 | 50.73 | gate |
| Lane duty cycle, worst of four lanes at 1.95 to 2.05 GHz, % | 50.13 | 50.80 | 49.87 | gate |
| DRV edge into 150 fF, ps | 28.3 | 39.1 | 21.2 | gate |
| Gate runt pulses, 64 enable offsets each way | 0 | 0 | 0 | gate |
| Narrowest gated pulse, % of a half period | 99.0 | 94.3 | 98.9 | gate |
| REF_RX hysteresis, mV / delay, ps | 108 / 148 | 103 / 186 | 98 / 121 | gate |
| BIAS current, uA / start-up, ns | 19.9 / 50 | 23.0 / 69 | 19.1 / 31 | gate |

### 6.1 Drawn divider

CML_DIV2 is drawn in Magic by layout/cml_div2.tcl (`make layout`), with the
kit's device generators. The slave latch is the mirror image of the master, so
every I net has a Q twin of the same shape, and the four output tracks have
equal lengths with a ground track on each side. The cell is DRC clean in the
kit's KLayout deck and LVS matched (23 devices, 9 ports), and Magic extracts
197 fF of wiring capacitance (signoff run signoff/cml_div2.toml). Drawing
moved the divider's own load from estimates to the extraction, and the loads
(180 Ohm, 4 um by 2.59 um), the bias ratio (1/100) and the coupling caps
(10 um by 10 um) were set on the drawn cell. The design notes on the drawn
divider give the history.

The divider's figures on the extracted layout and on its schematic are listed
below. The schematic carries no wire load inside the cell, since LVS compares
it with the layout, so it shows what the drawing added. The extracted figures
come from the sign-off run of commit f52766f, the detector's from that of
commit fc177c0. The schematic figures come from
`signoff sim signoff/synth.toml divider --corner C --schematic` on the
circuits of commit cac8474, with the earlier OUT_GATE, whose lighter input
load raised f_SO by about 0.1 GHz (on that gate the extracted cell gave 2.07,
1.87 and 2.20 GHz). The quadrature figures are the 3 sigma band about the mean
over the 30 mismatch samples of the quadrature bench at tt (divider alone,
tank-impedance drive at 3.9, 4.0 and 4.1 GHz, real OUT_GATE and C2C loads).

| Figure | Extracted tt | slow | fast | Schematic tt | slow | fast |
|---|---|---|---|---|---|---|
| f_SO, GHz | 1.967 | 1.781 | 2.091 | 2.464 | 2.259 | 2.573 |
| Sensitivity over swing, 3.9 to 4.1 GHz (at most 0.5) | 0.022 | 0.118 | 0.035 | 0.111 | 0.096 | 0.121 |
| Detector trip over divider minimum (at least 1) | 18.13 | 3.89 | 11.37 | 2.94 | 4.04 | 2.55 |
| Divider current, mA | 6.38 | 5.40 | 6.96 | 6.56 | 5.54 | 7.17 |
| Quadrature error, 30 samples at tt, deg (within 2) | -1.54 to +1.00 | | | -1.06 to +1.47 | | |

The extra drain capacitance pulls f_SO down into the output range, where the
divider needs the least input, so the drawn divider is more sensitive than its
schematic at tt and fast. At slow f_SO falls to 1.78 GHz, below the range,
and the sensitivity there is the worst of the three corners, 0.118 against
the limit of 0.5. The quadrature spread is set by mismatch
(sigma 0.419 deg extracted, 0.423 deg schematic). The extracted band comes
from the sign-off run of signoff/cml_div2.toml in the same run of .ci/run,
with the OUT_GATE of mirror-image outputs as the divider's load, whose dummy
clock pair moves the mean to -0.27 deg. The schematic band was run on the
earlier gate, where the extracted cell gave -1.28 to +1.15 deg (mean
-0.07 deg).

At the output pins the iq bench (VCO, drawn divider, gates, C2C and DRV,
2.05 GHz) gives -0.154, -0.310 and -0.179 deg without mismatch at tt, slow
and fast. Before OUT_GATE was made
symmetric it gave -2.302, -1.913 and -2.005 deg, because ripple from the
flop-clock pair on the shared bias moved the gate's tail current between half
cycles and the complement lanes ran about 2.3 deg early. Under mismatch the
row is unmet. The 30 samples at tt give a 3 sigma band of -19.51 to
+20.38 deg (mean +0.43 deg, sigma 6.65 deg, run of f52766f).
Each C2C takes 220 to 310 ps from its input crossing to its output, and the
kit's length mismatch moves that delay by about 1 % from one instance to the
next, so a lane moves by up to 10 deg. A C2C with a differential input pair
did not narrow the spread (sigma 9.13 deg over 10 samples). The design note
on the C2C's offset gives the runs.

### 6.2 Crossings

The specification's ranges also allow four crossings that the sign-off
corners do not cover: slow and cold (ss, 1.14 V, -40 C), fast and hot at low
supply (ff, 1.14 V, 125 C), and slow or fast transistors with the passives at
the opposite extreme. `make crossings` runs the vco, divider, dtc, pump,
pwdet, mmd, gate, gateopen, corelanes and bbdecision benches once at each.
doc/runs/crossings_CORNER.txt holds the records of the vco, divider, dtc,
pump, mmd, gate and bbdecision benches from commit 0dd9fef, made on the
earlier OUT_GATE and while the pump bench still held PW_DET's pulse tests.
The gate, gateopen and corelanes benches were run again on the present gate
(`make crossings-lanes`, commit 3cefc11, records in
doc/runs/crossings_lanes_CORNER.txt), and corelanes also at the sign-off
corners (doc/runs/corelanes_CORNER.txt). Every figure comes from schematics
with the divider extracted.

The corelanes bench drives the lanes as synth_core wires them, with BIAS
feeding every block, so it sees the bias current of each corner (12.9 uA at
ss, 1.14 V, -40 C and 32.0 uA at ff, 1.14 V, 125 C, against 19.9 uA at tt).
It holds vtune at vdd / 2, steps the eight band codes with the gate open and
judges the bands whose VCO lies within 3.85 to 4.15 GHz over 20 output cycles
each, then sweeps the enable over 12 phases each way at the lowest and highest
of those bands. The gate and gateopen benches drive the divider from the tank
impedance with ideal 20 uA bias inputs. The lane figures are listed below.

| Figure | slow_cold | fast_hot | slow_fast_rc | fast_slow_rc | Bench |
|---|---|---|---|---|---|
| Bands judged, VCO, GHz | 1 to 5, 3.865 to 4.107 | 3 to 7, 3.883 to 4.083 | 0 to 4, 3.901 to 4.101 | 4 to 7, 3.858 to 4.031 | corelanes |
| Gate output, V differential peak (least) | 0.532 | 0.547 | 0.409 | 0.713 | corelanes |
| Lane runts and swallowed pulses, gate open | 0 | 0 | 0 | 0 | corelanes |
| Lane duty cycle, worst lane and band, % | 49.60 | 50.26 | 51.57 | 49.85 | corelanes |
| Runts and sweep errors, 12 offsets each way, two bands | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | corelanes |
| Narrowest gated pulse in those sweeps, % of a half period | 83.9 | 97.9 | 92.0 | 99.2 | corelanes |
| Gate runt pulses, 64 offsets each way (0) | 0 | 0 | 0 | 0 | gate |
| Gate sweep errors (0) | 0 | 0 | 0 | 0 | gate |
| Lane duty cycle at 1.95 to 2.05 GHz, worst lane, % | 49.57 | 50.05 | 52.56 | 49.86 | gate |
| C2C_FB duty cycle, % | 49.18 | 51.02 | 50.69 | 51.20 | gate |
| Gate opening errors, 5 offsets each way (0) | 0 | 0 | 0 | 0 | gateopen |

At the sign-off corners corelanes gives 0 lane errors at tt, slow and fast,
with the gate's output at 0.607, 0.476 and 0.697 V and the worst lane at
50.17, 50.47 and 49.94 % (records of commit 3cefc11 at tt and slow, and of
commit 6cf3775, the same circuits and bench, at fast). Every row holds at the crossings except the two
below. The first stands on the open list. The second misses the C2C's own
target of 50 +- 1 %, which no row of the specification judges, and is listed
there too.

| Crossing | Row or target | Figure |
|---|---|---|
| ff, 1.26 V, -40 C, res and cap wcs | Output high (at least 2.05 GHz) | 2.027 GHz, so the pump bench finds no band at the lock point |
| ss, 1.14 V, 125 C, res and cap bcs | C2C duty cycle 50 +- 1 % | 52.56 % on the worst lane (gate bench), 51.57 % (corelanes) |

The divider does not self-oscillate at ff, 1.14 V, 125 C or at ss, 1.14 V,
125 C with fast passives. That is not a fault, because its sensitivity and
detector rows hold there with margin (0.098 and 4.89, 0.064 and 5.73) and a
divider at rest cannot feed the lock monitor false edges.

### 6.3 Amplitude detector

AMP_DET holds the higher peak of two source followers on the tank on pk, and
compares it with a reference follower on pr, which rests 30 mV above pk through
the offset string. With the VCO off the divider still runs on its own and
kicks the tank by a few mV, so amp_ok must stay low on a tank that is almost
still. The detector's static margin is the common lift of the two rectifier
followers' gates at which amp_ok rises. It holds the string, the comparator's
own lean towards low and the mismatch of both. `make detector-offset` measures
it on AMP_DET alone over 200 mismatch samples at each corner
(doc/runs/detector_offset.txt, commit e7221d8, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Offset string, mV, mean | 30.8 | 32.6 | 29.5 |
| Static margin, mV, mean | 58.9 | 60.1 | 62.2 |
| Static margin, mV, sigma | 9.76 | 9.07 | 10.37 |
| Static margin, mV, least of 200 | 35.8 | 38.4 | 38.0 |
| Mean over sigma | 6.04 | 6.62 | 5.99 |

The vcooff bench runs the same case in place, with the tank, the coil, the
extracted divider and every load that synth_core puts on them, en_vco low,
band 3 and vtune at vdd/2. In the clean-clone sign-off run of commit fc177c0
every sample held, 60 at tt and 20 each at slow and fast, with amp_ok at most
7.4e-7 of vdd and pr - pk at least 21.0, 27.9 and 25.4 mV. In one sample at tt
the divider stays still after its kick, and the detector is judged all the same.

## 7. Power

Each block's share of the supply at tt is measured on the loop bench's whole
transistor deck, in which every block of synth_core is fed from a supply
source of its own (`make power`, benches/meas/power.py, record in
doc/runs/power_tt.txt). The deck is that of the ten-cycle run, with the
netlist and models of the loop bench at tt in the clean-clone sign-off run of
commit f52766f, so the divider is its extracted layout and every other block
its schematic, and the clk_fb logic runs in d_cosim. The pump stays frozen at
0.6849 V in band 5, the lock point of the deck in the run of e202a5a, where
the VCO of this run ran at 4.0621 GHz. The reference (125 MHz) is lined up
with clk_fb at 84 ns, and every source is averaged over the four reference
cycles from 92 to 124 ns, one period of the modulator at F = 16384. The
blocks' power is listed below.

| Block | Instances | Power, mW | Share, % |
|---|---|---|---|
| CML_DIV2 | xdiv | 7.599 | 29.4 |
| OUT_GATE | xgate_i, xgate_q | 4.912 | 19.0 |
| DRV | four lanes | 4.396 | 17.0 |
| VCO | xvco | 3.182 | 12.3 |
| C2C of the lanes | four lanes | 2.834 | 11.0 |
| C2C_FB, its dummy and the dummy's load | xc2c_fb, xc2c_dm, xdm_ld | 1.417 | 5.5 |
| CP | xcp | 0.508 | 2.0 |
| BIAS | xbias | 0.240 | 0.9 |
| MMD | xmmd | 0.200 | 0.8 |
| AMP_DET | xamp | 0.157 | 0.6 |
| BB_TRIM pair and BB_FLOP | xtrim_fb, xtrim_ref, xbbflop | 0.126 | 0.5 |
| VT_WIN | xvtwin | 0.096 | 0.4 |
| DTC | xdtc | 0.076 | 0.3 |
| PFD | xpfd | 0.066 | 0.3 |
| PW_DET | xpwdet | 0.012 | 0.0 |
| REF_RX | xrefrx | 0.013 | 0.0 |
| Enable and band pins | | 0.001 | 0.0 |
| Sum | | 25.835 | 100 |

The blocks add up to 25.84 mW, 1.3 % under the 26.17 mW that the loop bench's
whole deck draws from one source in the same sign-off run, from the pump's
release to the end of the ten cycles. The deck is still warming up over the
window, since the four cycles draw 25.62, 25.79, 25.92 and 26.00 mW in turn,
which accounts for most of the difference. The two gates draw 0.72 mW more
than with the mirrored tail (4.19 mW in the run of commit 6adab49), for the
swing loop's replica and OTA and the larger tail current. The VCO draws
3.18 mW here against 2.94 mW in the vco bench at tt. Its replica fast start,
which lasts about 0.93 us after the enable, is still on when the deck ends at
124 ns, which is the likely cause; it was not measured apart.
With the pump frozen, clk_fb ran 302 to 434 ps ahead of clk_ref. That changes
only the width of the PFD's pulses, because the pump steers its current to
the dummy while frozen. The run took 473 s of CPU on one thread.

The whole IP's power and area are listed below against the specification.
The specification's power row judges the transistors at tt. The logic is not
in the deck, so its power is the flow's (section 10), from OpenSTA's
report_power on the routed logic with both clocks at 125 MHz and no switching
activity given. The flow reports the slow and fast corners only.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Analog blocks at tt | 26.2 mW | at most 90 mW | loop bench, schematic, divider extracted |
| Logic at slow / fast | 22.4 / 34.3 mW | | flow bench, routed logic |
| Whole IP, analog at tt and logic at fast | 60.5 mW | at most 90 mW | sum of the two rows above |
| Whole IP area | 273644 um2 | none given | section 8, estimated except CML_DIV2 |

## 8. Area

CML_DIV2's area is the cell area of its drawn layout, as LVS reports it in
signoff run signoff/cml_div2.toml. Every other block is estimated from its
device sizes by doc/area.py (`make area`, record in doc/runs/area.txt). MOS
and resistor footprints are scaled by the ratio that the drawn divider shows
between its cell, less its MIM caps, and the footprints of its own devices
(4.39), and MIM caps count at their plate size. The coil is a 250 um square,
a 1.2 nH two-turn octagon of about 200 um with its keep-out. The logic is
mapped by Yosys onto the kit's typical library and placed at 70 %
utilisation. The areas are listed below.

| Block | Area, um2 | Source |
|---|---|---|
| CML_DIV2 | 2479 | drawn |
| VCO and its coil (the VCO with its 10 pF tail filter and fast start) | 19928 + 62500 | estimated |
| Loop filter LF | 20229 | estimated |
| Charge pump CP | 11654 | estimated |
| Six C2C (four lanes, C2C_FB and its dummy) | 11525 | estimated |
| Two OUT_GATE, four DRV | 3704 + 1604 | estimated |
| Two BB_TRIM, DTC, MMD, PFD, PW_DET | 2683 + 1540 + 982 + 682 + 311 | estimated |
| AMP_DET, BIAS, VT_WIN, REF_RX, kit cells and loose devices | 1421 + 1139 + 858 + 112 + 108 | estimated |
| Logic, 6433 cells and 91129 um2 of cells | 130184 | estimated |
| Total | 273644 | |

![CML_DIV2 layout](cml_div2_layout.png)

## 9. Start-up and registers

### 9.1 Start-up sequence

The sequencer runs on clk_ref, and a cycle below is one reference period of
8 ns. A cold start (CONTROL.start = 0) passes the states below in order. The
waits and timeouts are the parameters of the sequencer's RTL, and a window is
the lock monitor's 128 cycles.

| State | Enables | Leaves when | Least wait | Timeout and fault cause |
|---|---|---|---|---|
| IDLE | Nothing, pump frozen, presets loaded from the registers | CONTROL write with enable = 1 | | |
| BIAS | BIAS | 256 cycles have passed | 256 cycles, 2.048 us | |
| AMP_CHECK | VCO at band 3 (BAND.band with manual_band), vtune preset | amp_ok for 64 cycles in a row | 64 cycles, 0.512 us | 512 cycles (4.096 us), cause 1 |
| BAND_SEARCH | Loop open at N = 16, vtune preset | Three trial windows and a final count | 4 windows, 4.096 us | 16 windows spoilt by reference gaps, cause 7, or out of reach, cause 2 |
| ACQUIRE | 32 cycles (0.256 us) of vtune preset, then pump, modulator, DTC and servo | vtune inside VT_WIN for 256 cycles in a row | 288 cycles, 2.304 us | 2048 cycles (16.384 us), cause 4 |
| CALIBRATE | LMS | Two good windows in a row | 2 windows, 2.048 us | 16 windows (16.384 us), cause 5 |
| LOCKED | lock and gate_en, one cycle after a last check of the live flags | ref_lost or wide to HOLD, amp_ok low to AMP_CHECK, vtune or count out of range to ACQUIRE | | |

The least waits add up to 1376 cycles (11.0 us) from the CONTROL write to
LOCKED. In ACQUIRE a vtune outside VT_WIN for 512 cycles in a row (4.096 us)
steps the band once towards that side and restarts the state, up to three
times a start, and a step beyond the bank ends in FAULT with cause 3. A loss
of the reference in ACQUIRE, CALIBRATE or LOCKED leads to HOLD, where the
pump, the LMS, the servo, the DTC gain and the band are held with the gate
closed. HOLD waits for 128 cycles (1.024 us) without a reference gap and for
ref_lost to clear within the next 64 cycles (0.512 us). It then returns to
ACQUIRE with the held vtune, or ends in FAULT with cause 6. A start at
ACQUIRE or CALIBRATE (CONTROL.start = 1 or 2) turns the bias and the VCO on at
once and enters that state directly.

The model bench's cold starts at each corner are listed below (model, block
parameters measured at the corner in the same run, divider extracted). Each
starts from the reset registers with only FRACTION written, and its time runs
from the release of rst_n to the lock flag, with the register writes and the
CONTROL write on the first clk_ref edges after reset. The model's MMD, like
the transistor MMD, has no align input, so ACQUIRE starts the loop at
whatever phase clk_fb has against clk_ref. The times come from the
clean-clone sign-off run of commit 30c0815. The worst is 18.60 us, at fast
and F = -2048.

| Fraction F | tt, us | slow, us | fast, us |
|---|---|---|---|
| 0 | 11.53 | 11.44 | 11.65 |
| -26214 | 14.47 | 14.28 | 15.56 |
| +26214 | 14.28 | 14.62 | 15.71 |
| +3277 | 13.36 | 14.60 | 14.64 |
| +6554 | 11.36 | 14.28 | 14.56 |
| +2048 | 11.21 | 15.60 | 17.74 |
| +2100 | 11.28 | 15.60 | 17.73 |
| -2048 | 14.53 | 16.52 | 18.60 |

The LMS pulls the gain in from the reset value, the tt corner's, within 20 us
at every |F| from 2048 to 26214 that was run: |F| from 2048 to 8192 in steps
of 37 locked within 18.60 us at slow and fast, and |F| from 2048 to 4096 in
steps of 128 with twelve more up to 26214 within 18.60 us at tt, slow and
fast, the slowest near the low end (coldstart_tb on the coldstart bench's
parameters at each corner, hand runs on the pull-in of 30c0815; note on the
cold starts' pull-in). Below |F| = 2048 the reset gain is not always learnt
within 20 us: F = +-1024 and +-1280 find no lock within 40 us at slow and
fast, nor do F = -1536 to -2047 at slow; F = -256 and -300 lock after 23.80
and 21.74 us at tt, and F = +-256, +-300, -384, +-512, 640 and 1536 to 2047
after 20.65 to 25.80 us at slow, at fast or at both. The gate can open on a
gain still far from the DTC's: at F = +-64, +-128 and +-200 (64 % high at
slow, 38 % low at fast) and at F = +-768 and +-896 (11 to 30 % high at slow,
5.6 to 12 % low at fast), with up to 3447 invariant 1 failures (same runs;
section 12).

### 9.2 Registers

The registers are read from the register block and the readback of the logic
top in the RTL (reg_block and synth_logic). A write is taken on the rising
clk_ref edge that sees reg_write high, and reg_rdata follows reg_address
without a clock. Bits not listed read as 0 and are ignored on a write. The
register map is given below.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 | 0 | read, write | enable: 1 starts the sequence from IDLE or FAULT, 0 returns to IDLE |
| 0 | CONTROL | 2:1 | 0 | read, write | start: state entered on a start, 0 BIAS (cold start), 1 ACQUIRE, 2 CALIBRATE, 3 refused |
| 0 | CONTROL | 3 | 0 | read, write | manual_band: 1 skips BAND_SEARCH and uses BAND.band |
| 0 | CONTROL | 4 | 0 | read, write | lms_off: 1 keeps the DTC gain at DTC_GAIN |
| 0 | CONTROL | 5 | 0 | read, write | servo_off: 1 keeps BB_TRIM at BAND.trim |
| 1 | FRACTION | 15:0 | 0x0000 | read, write | F in two's complement, N = 16 + F / 65536, -26214 to 26214 |
| 2 | BAND | 2:0 | 3 | read, write | band: VCO band for a manual band or a start at ACQUIRE or CALIBRATE, 0 lowest |
| 2 | BAND | 14:8 | 64 | read, write | trim: BB_TRIM preset, 0 to 127 |
| 3 | DTC_GAIN | 11:0 | 0x3C6 | read, write | DTC codes per MMD input period with four fractional bits, 0x010 to 0x7D0 |
| 4 | LMS_STEP | 3:0 | 6 | read, write | Starting LMS step of 2^-LMS_STEP codes per MMD input period, used live |
| 5 | STATUS | 3:0 | 0 | read | State: 0 IDLE, 1 BIAS, 2 AMP_CHECK, 3 BAND_SEARCH, 4 ACQUIRE, 5 CALIBRATE, 6 LOCKED, 7 HOLD, 8 FAULT |
| 5 | STATUS | 6:4 | 0 | read | Fault cause, kept until the next start |
| 5 | STATUS | 7 | 0 | read | lock |
| 5 | STATUS | 8 | 0 | read | ref_lost, synchronised to clk_ref |
| 5 | STATUS | 9 | 0 | read | A write was refused, cleared by the next accepted CONTROL write |
| 5 | STATUS | 11:10 | 0 | read | Refusal: 1 FRACTION out of range, 2 DTC_GAIN out of range, 3 read-only or unknown address or start = 3 |
| 5 | STATUS | 14:12 | 3 | read | Band in use |
| 5 | STATUS | 15 | 0 | read | amp_ok, synchronised |
| 6 | MONITOR | 9:0 | 0 | read | monitor_count, clk_fb edges in the last window |
| 6 | MONITOR | 10 | 0 | read | No wide pump pulse in the last window |
| 6 | MONITOR | 11 | 0 | read | vtune inside VT_WIN through the last window |
| 6 | MONITOR | 12 | 0 | read | bb took both values in the last window |

A write whose value is out of range, or a write to address 5, 6 or 7, changes
no register and no state and only sets STATUS bits 11:9. The DTC_GAIN reset
value, 0x3C6, is 60.375 codes, close to the 60.4 codes per period that the dtc
bench gives at tt. The band in STATUS comes from flops that take the reset
synchronously, so it reads 3 only once clk_ref has run for two cycles.

## 10. Logic and model

The clk_ref domain holds the register block, the sequencer (IDLE, BIAS,
AMP_CHECK, BAND_SEARCH, ACQUIRE, CALIBRATE, LOCKED, HOLD and FAULT, each with
a timeout and a cause in STATUS) and the lock monitor. The clk_fb domain holds
the modulator, the DTC code, the geared filtered-x LMS, the offset servo and
the watchdog. Yosys (read_slang, generic cells) maps both domains to 6320 cells
with 744 flip-flops and no latch.

The kit's OpenROAD flow (flow/, `make flow`) places and routes both domains
with clk_ref at 8 ns and clk_fb at 5.6 ns, the two clocks asynchronous, and
times the result at the slow and fast corners with a 5 % derate. Its figures
are listed below (flow bench, clean-clone sign-off run of commit 30c0815).

| Figure | slow | fast |
|---|---|---|
| Setup slack after routing, ns | +0.327 | +2.907 |
| Hold slack after routing, ns | +0.254 | +0.100 |
| Power with both clocks at 125 MHz, mW | 22.8 | 34.9 |
| Routing violations | 0 | |
| Cells and their area, um2 | 8474 and 118208 | |

The logic bench runs 38 scenarios around the real-number model at its typical
values. Its figures are listed below (logic bench, clean-clone sign-off run of commit 30c0815).

| Figure | Value |
|---|---|
| Failures of the bench's own checks | 0 |
| Outputs of synth_logic unknown after reset | 0 |
| Cold start to lock at F = 0, -26214, +26214, typical values, us | 11.25, 14.23, 12.45 (model) |
| Invariant failures at the typical values (not a row) | 0 |

The model bench measures the blocks at its corner, writes the model's
parameters and runs the model. Its figures are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Cold start to lock, worst of F = 0, -26214, +26214, 3277 and 6554, us | 14.5 | 14.6 | 15.7 |
| Cold start to lock, worst of F = 2048, 2100 and -2048, us | 14.5 | 16.5 | 18.6 |
| Worst fractional spur after the LMS, dBc | -51.3 (F = -1024) | -44.7 (F = -64) | -53.1 (F = 512) |
| Invariant failures over the logic bench's scenarios and the cold starts | 0 | 26 | 0 |
| DTC gain after CALIBRATE, codes per MMD input period | 61.4 | 36.8 | 98.0 |
| BB_FLOP decision point from the pump's zero-charge skew, ps | 73 | 114 | 45 |
| Jitter budget, estimate, ps | 0.716 | 1.145 | 0.650 |
| Model bench CPU / wall time, s | 2315 / 2032 | 2409 / 2051 | 2345 / 2034 |

These figures come from the clean-clone sign-off run of commit 30c0815, with
every block parameter measured in the same run, the divider on its extracted
layout. The model's MMD has no align input, as the transistor MMD has none. Every invariant failure is of invariant 1 after a reference loss in
LOCKED. The lanes see a period 0.10 to 0.13 % long in the 0.4 to 0.6 ns
before PW_DET freezes the pump, against the 0.1 % of design review DR-4.

## 11. Detection latency

The monitor's detection latencies, from the logic bench around the model at
its typical values, are listed below.

| Event | Latency |
|---|---|
| Amplitude collapse to lock low and gate closed | 2.0 ns (AMP_DET's release, 0.89 to 1.62 ns over the corners on the divider bench) |
| Reference loss in LOCKED to pump frozen | 0.40 ns after the first missing edge (PW_DET on a lone pump pulse, 161 to 313 ps over the corners on the pump bench) |
| Reference loss in ACQUIRE or CALIBRATE to pump frozen | 8.5 ns in ACQUIRE, 16.6 ns in CALIBRATE (logic bench, clean-clone sign-off run of commit 30c0815) |
| Reference loss to ref_lost | 1.0 to 2.0 clk_fb periods after the first missing edge (watchdog unit bench, four phases) |

## 12. Open items

signoff/pending lists every unmet row and every part not yet built, with its
reason.
