# iq bench

## 1. Method

The iq bench (`python3 benches/measure.py iq`) measures the untrimmed
quadrature error of the clocks at the output pins, from the VCO onwards. In
signoff/synth.toml the divider is its extracted layout (parasitics "c") and
every other block is its schematic. The deck holds the blocks below, each on
its own next stage as in the synthesizer's analog top.

| Block | Connection and load |
|---|---|
| VCO and coil | band and vtune from 1 kOhm and 200 Ohm feeds, vtune on the filter's C2, 50 fC start-up kick |
| AMP_DET | on the tank, 5 fF on its flag |
| CML_DIV2 | on the tank with 10 fF of route a side, 16 fF of route on each output |
| C2C_FB and its dummy | on I and Q, each into 8 fF of route and a sg13g2_inv_2 |
| OUT_GATE | one on I and one on Q, enable held on through two sg13g2_inv_1 |
| C2C and DRV | one each per lane, I, Ib, Q and Qb |
| Pins | 150 fF each on clk_i, clk_q, clk_ib and clk_qb |

Every bias input gets 20 uA, as from the bias block's mirrors. Mismatch comes
from the header that signoff writes for each sample (the kit's mismatch
libraries and the sample's seed), as in the quadrature bench.

The VCO runs at 4.1 GHz, so the pins run at 2.05 GHz. The errors are skews of
a few ps, so in degrees they are largest at the top of the range. A survey at
3.9, 4.0 and 4.1 GHz without mismatch (section 3) gave the largest error at 4.1 GHz at every
corner, and one frequency a run keeps the cost near 80 s of ngspice CPU.
Band and vtune at each corner are listed below. The run fails when the VCO
lands more than 2 % from 4.1 GHz (see below).

| Corner | Band | vtune | VCO in the run |
|---|---|---|---|
| tt | 6 | 0.625 V | 4.1039 GHz |
| slow | 6 | 0.765 V | 4.0992 GHz |
| fast | 6 | 0.570 V | 4.1031 GHz |

The transient runs 35 ns at a fixed 4 ps step with trap integration and is
judged from 30 ns to 35 ns (ten output cycles). The tank common mode rises as
the VCO starts and recovers with a time constant near 7 ns, and the pin errors
follow it. In a 40 ns run at tt (4.0 GHz point, 5 ns windows) the error of Q to
Ib read -2.52 deg from 13 ns, -2.36 deg from 19 ns, -2.19 deg from 28 ns and
-2.19 to -2.20 deg from 31 ns and 34 ns.

Each pin's rising edges are taken at its own mid-swing in the window. The
spacing of two pins is the mean delay from each edge of the leading pin to the
next edge of the lagging pin, in degrees of the mean period of clk_i, less
90 deg. The figure error_deg is the spacing of I to Q, Q to Ib or Ib to Qb
with the largest magnitude, with its sign. The fourth spacing, Qb to I, is
printed as error_deg_qb_i. The four spacings sum to zero. The run also fails
when a pin does not swing to within 10 % of each rail or does not run at half
the VCO frequency. Band and vtune are held, so mismatch moves the VCO, by up
to 1.2 % over the 30 samples at tt, and the frequency check allows 2 %.

## 2. Figures

The runs below are `signoff sim signoff/synth.toml iq --corner CORNER
--samples 0` on the extracted divider, without mismatch.

| Corner | I to Q | Q to Ib | Ib to Qb | Qb to I | error_deg | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | +0.293 deg | -2.302 deg | -0.495 deg | +2.505 deg | -2.302 deg | 77 s |
| slow | +0.333 deg | -1.913 deg | -0.897 deg | +2.477 deg | -1.913 deg | 68 s |
| fast | +0.203 deg | -2.005 deg | -0.399 deg | +2.203 deg | -2.005 deg | 80 s |

The mismatch run was `signoff sim signoff/synth.toml iq --corner tt --samples
30 -j 2` (seeds 1 to 30, extracted divider). With the frequency check then at
1 %, samples 12 and 13 stopped with the VCO at 4.1476 and 4.1411 GHz. Those
two were rerun by hand at 2 % with the header and cell netlist that signoff
had written for them and SIGNOFF_SEED set as signoff sets it. The statistics
over the 30 samples are listed below (sigma with n - 1).

| Figure | Mean | Sigma | 3sigma band | Samples |
|---|---|---|---|---|
| error_deg | -2.12 deg | 7.76 deg | -25.40 to +21.17 deg | -11.95 to +16.41 deg |
| error_deg_qb_i | +3.48 deg | 5.41 deg | -12.76 to +19.71 deg | -7.03 to +15.57 deg |

Only 2 of the 30 samples keep error_deg within +-2 deg. The errors of seeds 1,
2 and 3 are -8.353, +12.678 and -4.006 deg. A run costs 68 to 81 s of
ngspice CPU at each corner and 79 s on average over the samples, and the 30
samples took 2358 s of CPU and 20 minutes on two cores.

## 3. Frequency survey

A first version of the bench ran 3.9, 4.0 and 4.1 GHz points in one ngspice
run and judged each from 20 ns. Its figures are listed below (extracted
divider, no mismatch, about 160 s of ngspice CPU a run). The VCO landed 17 to
26 MHz below each point.

| Corner | 3.9 GHz point | 4.0 GHz point | 4.1 GHz point |
|---|---|---|---|
| tt | -2.217 deg | -2.320 deg | -2.407 deg |
| slow | -1.362 deg | -1.455 deg | -1.590 deg |
| fast | -1.791 deg | -1.947 deg | -2.023 deg |
