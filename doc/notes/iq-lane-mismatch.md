# iq bench: lane mismatch far beyond the quadrature budget

## 1. What failed

The iq_error row asks for a 3sigma band of error_deg within +-2 deg over 30
mismatch samples at tt. The iq bench gave a mean of -2.12 deg and a sigma of
7.76 deg (band -25.40 to +21.17 deg), with single samples from -11.95 to
+16.41 deg at 2.05 GHz on the extracted divider. The divider alone, in the
quadrature bench of its own configuration, has a band of -1.28 to +1.15 deg.

## 2. Cause

Samples 7 and 2, the two with the largest spacings, were rerun from the
netlists that signoff wrote for them with every stage of the path saved. The
spacings at each stage are listed below, read as in the note on the early Ib
and Qb lanes.

| Sample | Stage | I to Q | Q to Ib | Ib to Qb | Qb to I |
|---|---|---|---|---|---|
| 7 | CML_DIV2, differential | +0.511 deg | +0.220 deg | -0.266 deg | -0.464 deg |
| 7 | OUT_GATE, differential | +0.568 deg | -1.952 deg | +0.298 deg | +1.086 deg |
| 7 | C2C outputs | -5.237 deg | -5.134 deg | -3.294 deg | +13.663 deg |
| 7 | Pins | -7.079 deg | -5.090 deg | -3.403 deg | +15.571 deg |
| 2 | CML_DIV2, differential | +0.440 deg | +0.104 deg | +0.128 deg | -0.671 deg |
| 2 | OUT_GATE, differential | +1.006 deg | -0.856 deg | -0.076 deg | -0.072 deg |
| 2 | C2C outputs | +10.926 deg | -11.710 deg | -1.707 deg | +2.490 deg |
| 2 | Pins | +12.678 deg | -12.562 deg | -1.208 deg | +1.092 deg |

The divider and the gate stay within 2 deg. The C2C moves single lanes by 10
to 14 deg (14 to 19 ps), and DRV adds up to 2 deg. In sample 2 the Q lane
alone runs late, and its duty cycle drops to 46.0 % against 49.1 % to 49.7 %
on the other lanes, which points to an offset at the C2C's input.

Each C2C input reaches a minimum-length inverter (2 um / 4 um) through a
15 kOhm level shift set by a 2 um / 1 um current sink, and the common-mode
loop sets both halves from one replica. The sink's current mismatch times
15 kOhm, the inverter's trip-point mismatch and the resistor mismatch add to
an offset estimated at 15 mV or so on each half. Each gate output rises
through its mid-swing at 4.4 to 5.1 mV/ps (sample 7), and the level shift
passes about seven eighths of that to the inverter, so such an offset moves a
half by 3 to 4 ps. The two halves do not cancel it, because their offsets are
independent. The 14 to 19 ps seen in samples 7 and 2 are larger than this
estimate, which has not been split by device.

## 3. Fix

Not made, because C2C and DRV are outside the bench. The C2C needs its lane
timing set by a decision at the differential crossing, or an offset at least
ten times smaller than now. Shrinking the offset by area alone would take
about a hundred times the area of the sinks, resistors and input inverters.
An AC-coupled input with each inverter biased at its own trip point by a
feedback resistor removes the sink and trip-point offsets, but it brings
back the stored charge at the first edge after a rest that the DC-coupled
design was chosen to avoid. DRV's share (up to 2 deg) needs larger first
stages. Any change must be checked with this bench and with the gate
bench's runt sweep and duty cycle.
