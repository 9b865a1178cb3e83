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
capacitance. The other blocks are schematics. Unless a run is named
otherwise, the figures come from the sign-off run of .ci/run on a clean clone
of commit b74eaec.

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
| reg_write, reg_address[2:0], reg_wdata[15:0], reg_rdata[15:0] | bus | Register port, synchronous to clk_ref; the register map is in the logic's own description (rtl) |

## 3. Loop

The loop parameters at tt are listed below.

| Parameter | Value | Source |
|---|---|---|
| Pump current, UP / DN | 164.5 / 163.5 uA | pump bench, tt |
| VCO gain at the lock point | 242 MHz/V at mid window | vco bench, tt |
| Division, VCO to PFD | 32.5 at N = 16.25 | |
| C1, R, C2 | 26.3 pF, 10.9 kOhm, 2.2 pF | lf.sp |
| PFD reset overlap | 339 ps | pump bench, tt |

The loop bench's figures at each corner are listed below, from the
clean-clone sign-off run of commit e202a5a. Both co-simulated decks run at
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
| Preset band, vtune from the fit / from the frozen deck | 5, 0.706 / 0.685 V | 6, 0.609 / 0.665 V | 5, 0.625 / 0.570 V |
| Settling: worst error over the last 25 cycles, ps | 6.0 | 12.2 | 7.7 |
| Settling: frequency error, ppm | 0.4 | -3.8 | -0.8 |
| Settling: d_cosim time reversals | 1 | 0 | 19 |
| Ten cycles: first error, ps | 98.2 | 133.9 | 110.4 |
| Ten cycles: largest phase error, ps | 107.3 | 143.2 | 117.5 |
| Ten cycles: MMD cycles off their commanded modulus | 0 | 0 | 0 |
| Ten cycles: correction of the right sign in every cycle | yes | yes | yes |
| Locked | 1 | 1 | 1 |
| Model against the settling run, worst difference, % of the start | 8.5 | 13.0 | 7.3 |
| Model against the ten cycles, worst difference, % of the start | 22.5 | 33.5 | 20.3 |
| Power on transistors, mW | 25.1 | 21.9 | 28.9 |
| Loop bench CPU / wall time, s | 1759 / 1238 | 2110 / 1566 | 1858 / 1330 |

The model falls behind the ten transistor cycles because the whole deck moves
less charge per ps of phase error than the charge deck measures and the VCO's
varactors load vtune with about 0.75 pF that the model's filter lacks. The
whole transistor loop costs about 9 s of CPU per simulated ns. Its 1.1 us run
of record at tt (make loop, commit d72771c) locked with every MMD count exact,
10.73 ps of error at the end, -7.31 ppm and 22.47 mW, in 9142 s of CPU, and is
kept in doc/runs/loop_full_tt.txt. The plot below is the settling run at tt.

![Lock transient at tt](lock_transient_tt.png)

![Tuning curves at tt](tuning_curves_tt.png)

## 4. Blocks

The block figures below come from the clean-clone sign-off run of commit
b74eaec at the three corners (tt at 1.2 V and 27 C, slow at ss, 1.14 V and
125 C, fast at ff, 1.26 V and -40 C). The divider is its extracted layout and
every other block its schematic.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Output range, GHz | 1.867 to 2.105 | 1.836 to 2.085 | 1.891 to 2.116 | vco |
| Least band overlap, % | 45.1 | 37.3 | 53.8 | vco |
| VCO gain at mid window, MHz/V | 241 | 236 | 252 | vco |
| VCO swing, V differential peak (least) | 0.80 | 0.72 | 0.84 | vco |
| VCO tail, mA / power, mW | 2.23 / 2.9 | 2.10 / 2.6 | 2.36 / 3.2 | vco |
| Divider sensitivity over swing | 0.022 | 0.120 | 0.035 | divider |
| Detector trip over divider minimum | 13.93 | 2.98 | 8.83 | divider |
| Detector release after a collapse, ns | 1.20 | 1.62 | 0.87 | divider |
| Divider f_SO, GHz / current, mA | 1.97 / 6.38 | 1.78 / 5.40 | 2.09 / 6.96 | divider |
| Quadrature error, plain run, deg | -0.26 | -0.17 | -0.25 | divider |
| DTC span, ps | 1035 | 1727 | 648 | dtc |
| DTC step, ps / codes per period | 8.15 / 60.4 | 13.60 / 36.2 | 5.11 / 96.4 | dtc |
| DTC INL after a linear fit, ps | 0.99 | 1.27 | 0.52 | dtc |
| BB_TRIM span / largest step, ps | 131 / 1.20 | 212 / 1.86 | 84 / 0.79 | dtc |
| MMD count errors over 90 cycles | 0 | 0 | 0 | mmd |
| Pump UP / DN, uA | 164.5 / 163.5 | 163.1 / 161.4 | 167.0 / 166.1 | pump |
| Pump mismatch over 0.3 V to vdd - 0.3 V, % | 3.05 | 3.75 | 3.27 | pump |
| PFD reset overlap, ps | 339 | 472 | 254 | pump |
| Static offset at vdd/2 / worst over 0.45 V to vdd - 0.45 V, ps | 3.2 / 9.8 | -0.2 / -5.3 | 11.2 / 18.5 | pump |
| PW_DET lone-pulse flag / freeze on a missing edge, ps | 180 / 222 | 282 / 313 | 129 / 161 | pwdet / pump |
| Reference spur, dBc | -74.6 | -69.1 | -76.5 | pump |
| vtune step on a reference loss, mV | 11.8 | 15.3 | 9.8 | pump |
| vtune step at a release after 1 us frozen, mV | 0.42 | 0.78 | 0.50 | pump |
| Dummy node against vtune 80 ns after power-up, mV | -13.3 | -41.0 | -1.8 | pump |
| VT_WIN thresholds, V | 0.345 / 0.851 | 0.330 / 0.820 | 0.359 / 0.889 | pump |
| C2C_FB duty cycle, % | 51.24 | 50.21 | 50.75 | gate |
| Lane duty cycle, worst of four lanes at 1.95 to 2.05 GHz, % | 50.14 | 50.55 | 49.86 | gate |
| DRV edge into 150 fF, ps | 28.3 | 39.2 | 21.3 | gate |
| Gate runt pulses, 64 enable offsets each way | 0 | 0 | 0 | gate |
| Narrowest gated pulse, % of a half period | 99.3 | 94.6 | 98.7 | gate |
| REF_RX hysteresis, mV / delay, ps | 108 / 148 | 103 / 186 | 98 / 121 | gate |
| BIAS current, uA / start-up, ns | 19.9 / 50 | 23.0 / 69 | 19.1 / 31 | gate |

### 4.1 Drawn divider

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
come from the sign-off run of commit b74eaec. The schematic figures come from
`signoff sim signoff/synth.toml divider --corner C --schematic` on the
circuits of commit cac8474, with the earlier OUT_GATE, whose lighter input
load raised f_SO by about 0.1 GHz (on that gate the extracted cell gave 2.07,
1.87 and 2.20 GHz). The quadrature figures are the 3 sigma band about the mean
over the 30 mismatch samples of the quadrature bench at tt (divider alone,
tank-impedance drive at 3.9, 4.0 and 4.1 GHz, real OUT_GATE and C2C loads).

| Figure | Extracted tt | slow | fast | Schematic tt | slow | fast |
|---|---|---|---|---|---|---|
| f_SO, GHz | 1.969 | 1.782 | 2.095 | 2.464 | 2.259 | 2.573 |
| Sensitivity over swing, 3.9 to 4.1 GHz (at most 0.5) | 0.022 | 0.120 | 0.035 | 0.111 | 0.096 | 0.121 |
| Detector trip over divider minimum (at least 1) | 13.93 | 2.98 | 8.83 | 2.94 | 4.04 | 2.55 |
| Divider current, mA | 6.38 | 5.40 | 6.96 | 6.56 | 5.54 | 7.17 |
| Quadrature error, 30 samples at tt, deg (within 2) | -1.51 to +0.94 | | | -1.06 to +1.47 | | |

The extra drain capacitance pulls f_SO down into the output range, where the
divider needs the least input, so the drawn divider is more sensitive than its
schematic at tt and fast. At slow f_SO falls to 1.78 GHz, below the range,
and the sensitivity there is the worst of the three corners, 0.120 against
the limit of 0.5. The quadrature spread is set by mismatch
(sigma 0.407 deg extracted, 0.423 deg schematic). The extracted band comes
from the sign-off run of signoff/cml_div2.toml in the same run of .ci/run,
with the OUT_GATE of mirror-image outputs as the divider's load, whose dummy
clock pair moves the mean to -0.29 deg. The schematic band was run on the
earlier gate, where the extracted cell gave -1.28 to +1.15 deg (mean
-0.07 deg).

At the output pins the iq bench (VCO, drawn divider, gates, C2C and DRV,
2.05 GHz) gives -0.119, -0.246 and -0.142 deg without mismatch at tt, slow
and fast. Before OUT_GATE was made
symmetric it gave -2.302, -1.913 and -2.005 deg, because ripple from the
flop-clock pair on the shared bias moved the gate's tail current between half
cycles and the complement lanes ran about 2.3 deg early. Under mismatch the
row is unmet. The 30 samples at tt give a 3 sigma band of -21.48 to
+20.53 deg (mean -0.48 deg, sigma 7.00 deg).
Each C2C takes 220 to 310 ps from its input crossing to its output, and the
kit's length mismatch moves that delay by about 1 % from one instance to the
next, so a lane moves by up to 10 deg. A C2C with a differential input pair
did not narrow the spread (sigma 9.13 deg over 10 samples). The design note
on the C2C's offset gives the runs.

### 4.2 Crossings

The specification's ranges also allow four crossings that the sign-off
corners do not cover: slow and cold (ss, 1.14 V, -40 C), fast and hot at low
supply (ff, 1.14 V, 125 C), and slow or fast transistors with the passives at
the opposite extreme. `make crossings` runs the vco, divider, dtc, pump, pwdet,
mmd, gate and bbdecision benches once at each. doc/runs holds the 28 records
of all but pwdet (commit 0dd9fef, drawn divider extracted, earlier OUT_GATE),
made while the pump bench still held PW_DET's pulse tests. Every row holds
at the crossings except the two below, which stand on the open list.

| Crossing | Row | Figure |
|---|---|---|
| ff, 1.26 V, -40 C, res and cap wcs | Output high (at least 2.05 GHz) | 2.027 GHz, so the pump bench finds no band at the lock point |
| ss, 1.14 V, -40 C | Gate runt pulses (0) | not measured, the runt deck finds no operating point |

The divider does not self-oscillate at ff, 1.14 V, 125 C or at ss, 1.14 V,
125 C with fast passives. That is not a fault, because its sensitivity and
detector rows hold there with margin (0.098 and 4.89, 0.064 and 5.73) and a
divider at rest cannot feed the lock monitor false edges.

## 5. Logic and model

The clk_ref domain holds the register block, the sequencer (IDLE, BIAS,
AMP_CHECK, BAND_SEARCH, ACQUIRE, CALIBRATE, LOCKED, HOLD and FAULT, each with
a timeout and a cause in STATUS) and the lock monitor. The clk_fb domain holds
the modulator, the DTC code, the geared filtered-x LMS, the offset servo and
the watchdog. Yosys (read_slang, generic cells) maps both domains to 6261 cells
with 742 flip-flops and no latch.

The kit's OpenROAD flow (flow/, `make flow`) places and routes both domains
with clk_ref at 8 ns and clk_fb at 5.6 ns, the two clocks asynchronous, and
times the result at the slow and fast corners with a 5 % derate. Its figures
are listed below (flow bench, clean-clone sign-off runs of commits 4cf5fb0 and e202a5a, which gave the same figures).

| Figure | slow | fast |
|---|---|---|
| Setup slack after routing, ns | +0.543 | +2.921 |
| Hold slack after routing, ns | +0.244 | +0.100 |
| Power with both clocks at 125 MHz, mW | 22.4 | 34.3 |
| Routing violations | 0 | |
| Cells and their area, um2 | 8539 and 119560 | |

The logic bench runs 38 scenarios around the real-number model at its typical
values. Its figures are listed below (logic bench, sign-off run).

| Figure | Value |
|---|---|
| Failures of the bench's own checks | 0 |
| Outputs of synth_logic unknown after reset | 0 |
| Cold start to lock at F = 0, -26214, +26214, typical values, us | 11.2, 13.3, 13.3 (model) |

The model bench measures the blocks at its corner, writes the model's
parameters and runs the model. Its figures are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Cold start to lock, worst of F = 0, -26214, +26214, us | 14.4 | 14.4 | 15.4 |
| Worst fractional spur after the LMS, dBc | -51.4 (F = -1024) | -44.7 (F = -64) | -56.4 (F = 512) |
| Invariant failures over the logic bench's scenarios and the cold starts | 0 | 30 | 0 |
| DTC gain after CALIBRATE, codes per MMD input period | 61.4 | 36.8 | 98.0 |
| BB_FLOP decision point from the pump's zero-charge skew, ps | 73 | 114 | 45 |
| Model bench CPU / wall time, s | 1970 / 1918 | 2041 / 1892 | 1971 / 1924 |

These figures come from the clean-clone sign-off run of commit b74eaec, except
the CPU and wall times, which are from that of commit e202a5a. That run gave
the same figures in every other row of the table, except -51.2 dBc at tt, with
every block parameter measured in the same run, the divider on its extracted
layout. Every invariant failure is of invariant 1 after a reference loss in
LOCKED. The lanes see a period 0.10 to 0.13 % long in the 0.4 to 0.6 ns
before PW_DET freezes the pump, against the 0.1 % of design review DR-4.

## 6. Detection latency

The monitor's detection latencies, from the logic bench around the model at
its typical values, are listed below.

| Event | Latency |
|---|---|
| Amplitude collapse to lock low and gate closed | 2.2 ns (AMP_DET's release, 0.87 to 1.62 ns over the corners on the divider bench) |
| Reference loss in LOCKED to pump frozen | 0.40 ns after the first missing edge (PW_DET on a lone pump pulse, 161 to 313 ps over the corners on the pump bench) |
| Reference loss in ACQUIRE or CALIBRATE to pump frozen | 8.3 ns |
| Reference loss to ref_lost | 1.0 to 2.0 clk_fb periods after the first missing edge (watchdog unit bench, four phases) |

## 7. Area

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
| VCO and its coil | 8535 + 62500 | estimated |
| Loop filter LF | 20229 | estimated |
| Charge pump CP | 11654 | estimated |
| Six C2C (four lanes, C2C_FB and its dummy) | 11525 | estimated |
| Two OUT_GATE, four DRV | 3704 + 1604 | estimated |
| Two BB_TRIM, DTC, MMD, PFD, PW_DET | 2683 + 1540 + 982 + 682 + 311 | estimated |
| AMP_DET, BIAS, VT_WIN, REF_RX, kit cells and loose devices | 1421 + 1139 + 858 + 112 + 108 | estimated |
| Logic, 6154 cells and 86553 um2 of cells | 123647 | estimated |
| Total | 255714 | |

![CML_DIV2 layout](cml_div2_layout.png)

## 8. Open items

signoff/pending lists every unmet row and every part not yet built, with its
reason.
