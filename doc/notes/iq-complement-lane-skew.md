# iq bench: Ib and Qb lanes early at the pins

## 1. What failed

The iq_error_corners row asks for every pin spacing within +-2 deg. The iq
bench gave -2.302 deg at tt and -2.005 deg at fast (Q to Ib, 2.05 GHz,
extracted divider, no mismatch), and the Qb to I spacing reads +2.2 to
+2.5 deg at all three corners. The divider alone gives 0.27 deg at tt at the
same frequency in the quadrature bench.

## 2. Cause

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
same split (49.1 % and 48.9 % on I and Q, 50.1 % and 50.2 % on Ib and Qb). The
earlier note on the C2C duty trim found the same asymmetry of the gate's
outputs.

The C2C's common-mode reference is not the cause. With the replica PMOS at
the input inverter's 4 um instead of 3 um (same run, changed in the run's
own netlist copy), Q to Ib moved only from -2.452 deg to -2.273 deg.

## 3. Fix

Not made, because OUT_GATE and C2C are outside the bench. Two changes are
proposed, both to be checked with the iq bench and the gate bench's runt
sweep. The gate should give identical outp and outn waveforms, for example
by driving the always-on symmetry switch on the inn half from the same static
driver as the enable switch, so that any ripple on ens reaches both halves,
and by balancing the loads that its flop-clock pair puts on inp and inn. The
C2C could take its decision from the differential crossing rather than from
each input's own inverter, so that a residual shape difference between the
gate's outputs no longer sets the lane timing.
