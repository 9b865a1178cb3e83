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

Every figure below names the run that made it. All of them come from
schematics of kit devices with estimated wire loads; nothing is extracted yet,
and the model does not exist yet.

## 2. Ports

The IP's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +- 5 % |
| ref_in | input | 125 MHz reference from a 50 ohm source |
| clk_i, clk_q, clk_ib, clk_qb | output | Gated quadrature clocks, 150 fF each |
| lock, ref_lost, monitor_count[9:0] | output | Status (sequencer and monitor not built) |
| rst_n, reg_* | input, bus | Reset and register port (register block not built) |

## 3. Loop

The loop parameters at tt are listed below.

| Parameter | Value | Source |
|---|---|---|
| Pump current, UP / DN | 164.5 / 163.5 uA | pump bench, tt |
| VCO gain at the lock point | 247 MHz/V (band 5) | VCO fit in the loop bench, tt |
| Division, VCO to PFD | 32.5 at N = 16.25 | |
| C1, R, C2 | 26.3 pF, 10.9 kOhm, 2.2 pF | lf.sp |
| PFD reset overlap | 449 ps | pump bench, tt |

The loop bench's figures at each corner are listed below, from the last
sign-off run. The settling run puts the VCO and dividers in behaviour, fitted
to the vco bench at that corner, around the transistor DTC, PFD, pump, filter,
bang-bang detector, reference receiver and bias, and runs 1.1 us from a
100 ps start. The ten-cycle run is the whole transistor deck, started 100 ps
from lock.

| Figure | tt | slow | fast |
|---|---|---|---|
| Preset band, vtune | 5, 0.633 V | 6, 0.535 V | 5, 0.560 V |
| Settling: start error, ps | 106.8 | 102.7 | 103.6 |
| Settling: worst error over the last 25 cycles, ps | 12.2 | 28.1 | 3.8 |
| Settling: mean error over the last 25 cycles, ps | -9.7 | -24.4 | -1.1 |
| Settling: frequency error, ppm | -4.6 | -8.4 | 2.8 |
| Settling: d_cosim time reversals | 55 | 61 | 39 |
| Ten cycles: largest phase error, ps | 52 | 246 | 263 |
| Ten cycles: count error, output cycles | -0.75 | -0.5 | 0.5 |
| Ten cycles: correction of the right sign | yes | yes | no |
| Locked | 1 | 0 | 0 |
| Power on transistors, mW | 22.6 | 19.8 | 25.8 |
| Loop bench CPU, minutes | 27.6 | 27.4 | 30.0 |

The whole transistor loop costs about 9 s of CPU per simulated ns, so a 1.1 us
run from a 100 ps start takes about three hours (make loop). That run of
record has not been made yet. The plot below is the settling run at tt.

![Lock transient at tt](lock_transient_tt.png)

![Tuning curves at tt](tuning_curves_tt.png)

## 4. Blocks

The block figures below come from the last sign-off run of
signoff/synth.toml, where each bench runs at the three corners (tt at 1.2 V and
27 C, slow at ss, 1.14 V and 125 C, fast at ff, 1.26 V and -40 C), all on the
schematic.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Output range, GHz | 1.874 to 2.115 | 1.843 to 2.095 | 1.898 to 2.126 | vco |
| Least band overlap, % | 44.7 | 37.1 | 53.6 | vco |
| VCO gain at mid window, MHz/V | 243 | 238 | 254 | vco |
| VCO swing, V differential peak (least) | 0.80 | 0.73 | 0.84 | vco |
| VCO tail, mA / power, mW | 2.23 / 2.9 | 2.10 / 2.6 | 2.36 / 3.2 | vco |
| Divider sensitivity over swing | 0.022 | 0.075 | 0.050 | divider |
| Detector trip over divider minimum | 14.6 | 4.74 | 5.93 | divider |
| Detector release after a collapse, ns | 7.2 | 8.2 | 6.0 | divider |
| Divider f_SO, GHz / current, mA | 2.02 / 5.0 | 1.89 / 4.5 | 2.10 / 5.3 | divider |
| Quadrature error, plain run, deg | 0.20 | 0.26 | 0.19 | divider |
| DTC span, ps | 1035 | 1727 | 648 | dtc |
| DTC step, ps / codes per period | 8.15 / 60.4 | 13.60 / 36.2 | 5.11 / 96.4 | dtc |
| DTC INL after a linear fit, ps | 0.99 | 1.27 | 0.52 | dtc |
| BB_TRIM span / largest step, ps | 131 / 1.20 | 212 / 1.86 | 84 / 0.79 | dtc |
| MMD count errors over 90 cycles | 0 | 0 | 0 | mmd |
| Pump UP / DN, uA | 164.5 / 163.5 | 163.1 / 161.4 | 167.0 / 166.1 | pump |
| Pump mismatch over 0.3 V to vdd - 0.3 V, % | 3.05 | 3.75 | 3.27 | pump |
| PFD reset overlap, ps | 449 | 635 | 327 | pump |
| Static offset at vdd/2 / worst over 0.45 V to vdd - 0.45 V, ps | -0.4 / -10.9 | -7.3 / -17.4 | 9.4 / 20.7 | pump |
| PW_DET flag threshold, ps | 554 | 806 | 403 | pump |
| Reference spur, dBc | -72.2 | -67.0 | -75.6 | pump |
| vtune step on a reference loss, mV | 50.5 | 64.8 | 41.0 | pump |
| VT_WIN thresholds, V | 0.345 / 0.851 | 0.330 / 0.820 | 0.359 / 0.889 | pump |
| C2C duty cycle, % | 50.54 | 50.26 | 50.84 | gate |
| DRV edge into 150 fF, ps | 28.3 | 39.1 | 21.0 | gate |
| Gate runt pulses | 0 | 11 | 0 | gate |
| REF_RX hysteresis, mV / delay, ps | 108 / 148 | 103 / 186 | 98 / 121 | gate |
| BIAS current, uA / start-up, ns | 19.9 / 50 | 23.0 / 69 | 19.1 / 31 | gate |

## 5. Area and detection latency

Area is not reported yet, because no block is drawn. The monitor's detection
latency is not reported yet, because the lock monitor is not built. The
amplitude detector releases 6 to 8 ns after an amplitude collapse (divider
bench).

## 6. Open items

signoff/pending lists every unmet row and every part not yet built, with its
reason.
