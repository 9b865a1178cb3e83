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

LOOP_RESULTS

## 4. Blocks

The block figures below come from each block's bench at the three corners (tt
at 1.2 V and 27 C, slow at ss, 1.14 V and 125 C, fast at ff, 1.26 V and -40 C).

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Output range, GHz | 1.874 to 2.115 | 1.844 to 2.094 | 1.898 to 2.129 | vco |
| Least band overlap, % | 44.7 | 33.5 | 57.1 | vco |
| VCO swing, V differential peak (least) | 0.80 | 0.73 | 0.84 | vco |
| VCO power, mW | 2.9 | 2.6 | 3.2 | vco |
| Divider sensitivity over swing | 0.022 | 0.075 | 0.050 | divider |
| Detector trip over divider minimum | 14.6 | 4.7 | 5.9 | divider |
| Divider f_SO, GHz | 2.02 | 1.89 | 2.10 | divider |
| DTC span, ps | 1035 | 1727 | 648 | dtc |
| DTC step, ps | 8.15 | 13.60 | 5.11 | dtc |
| DTC INL after a linear fit, ps | 0.99 | 1.27 | 0.52 | dtc |
| BB_TRIM span / largest step, ps | 131 / 1.20 | 212 / 1.86 | 84 / 0.79 | dtc |
| MMD count errors over 90 cycles | 0 | 0 | 0 | mmd |
| Pump mismatch over 0.3 V to vdd - 0.3 V, % | 3.05 | 3.75 | 3.27 | pump |
| Reference spur, dBc | -72.3 | -67.5 | -76.5 | pump |
| VT_WIN thresholds, V | 0.35 / 0.85 | 0.33 / 0.82 | 0.36 / 0.89 | pump |
| C2C duty cycle, % | 50.54 | 50.26 | 50.84 | gate |
| DRV edge into 150 fF, ps | 28.3 | 39.1 | 20.9 | gate |
| Gate runt pulses | 0 | 11 | 0 | gate |
| REF_RX hysteresis, mV | 108 | 103 | 98 | gate |

The slow and fast columns of the pump, divider and gate rows come from the
designers' hand runs of those benches; the tt column and every limit row are
renewed by each sign-off run, whose table is build/signoff/synth/spec/table.md.

## 5. Area and detection latency

Area is not reported yet, because no block is drawn. The monitor's detection
latency is not reported yet, because the lock monitor is not built. The
amplitude detector releases 6 to 8 ns after an amplitude collapse (divider
bench).

## 6. Open items

signoff/pending lists every unmet row and every part not yet built, with its
reason.
