# AMP_DET: offset under mismatch

With the VCO off, CML_DIV2 runs on its own near f_SO and its clock devices
kick the tank by 0.2 to 4.5 mV, so amp_ok must stay low on a tank that is
almost still. What holds it low is the detector's static margin: the lift of
both rectifier followers' gates at which amp_ok rises. That margin is the
offset string, plus the comparator's own lean towards low (its output must
climb from the mirror's diode voltage to the inverter's threshold), less the
mismatch of the followers, their sinks and the comparator.

## 1. Failure

The vcooff bench runs the tank, AMP_DET and the extracted divider with every
load of synth_core, en_vco low, band 3 and vtune at vdd/2. On the detector of
commit 94680e1, sample 53 of 60 at tt held amp_ok at 1.2 V while pr - pk was
+15.8 mV and the divider ran at 2.031 GHz (signoff sim, rows detector_vco_off
and detector_vco_off_corners). Over seeds 1 to 300, 4 ns runs of the same deck
tripped at seeds 53 and 168 at tt and at slow, and half tripped (0.58 of vdd)
at seed 282 at tt. Seeds 1 to 20 held at every corner, because a sample's
draws follow the order of the devices in the deck.

The offset bench (`make detector-offset`, AMP_DET alone, 200 samples a corner),
run on the AMP_DET of commit 94680e1, gave the margins below.

| Corner | Offset string, mV | Margin, mean, mV | Sigma, mV | Least, mV | Mean over sigma |
|---|---|---|---|---|---|
| tt | 15.9 | 36.9 | 16.3 | 2.2 | 2.27 |
| slow | 16.7 | 37.0 | 15.5 | 3.4 | 2.38 |
| fast | 15.4 | 40.4 | 16.8 | 5.3 | 2.41 |

So about one part in a hundred trips with the VCO off.

## 2. Cause

Most of the 16 mV sigma was the comparator's NMOS mirror. At 2/0.26 um each
device's threshold has a sigma of 5.4 mV in the kit's mismatch model, and the
mirror refers it to the input through its transconductance over the PMOS
pair's, 1.7 at tt. A 2/1 um mirror alone cut the sigma to 6.8 mV at tt. The
followers, their sinks and the string, seen in pr - pk, spread by 2.9 mV.

## 3. Attempts

Each variant was a hand run at tt of the offset deck (200 samples) and of the
divider bench's detector case (trip and release, no mismatch). The latency is
that of the detector case from the collapse to the fall of amp_ok, tau
ln(0.8 V / trip) + release with tau = 0.864 ns.

| Variant | Margin, mean / sigma, mV | Mean over sigma | Trip, mV | Release, ns | Latency, ns |
|---|---|---|---|---|---|
| As built (mirror 2/0.26, string 15 mV) | 36.9 / 16.2 | 2.28 | 270.1 | 1.204 | 2.14 |
| Mirror 2/1 | 26.4 / 6.8 | 3.87 | 230.7 | 1.457 | 2.53 |
| Mirror 4/2 | 27.7 / 5.1 | 5.45 | 239.1 | 1.898 | 2.94 |
| Mirror 2/1, string 30 mV | 41.4 / 6.9 | 6.03 | 290.8 | 1.339 | 2.21 |
| Mirror 4/2, string 30 mV | 42.7 / 5.2 | 8.26 | 298.1 | 1.775 | 2.63 |
| Mirror 4/2, string 30 mV, tail 160 uA | 42.6 / 5.1 | 8.31 | 297.8 | 1.721 | 2.58 |
| Mirror 4/1, string 30 mV | 50.0 / 6.6 | 7.57 | 322.4 | 1.390 | 2.18 |
| Mirror 4/1, string 30 mV, inverter PMOS 4 um | 53.1 / 6.6 | 8.06 | 335.3 | 1.429 | 2.18 |
| Mirror 4/0.5, pair 8/0.5, string 30 mV | 52.6 / 7.6 | 6.87 | 329.4 | 1.203 | 1.97 |
| Mirror 4/0.5, string 30 mV (kept) | 58.9 / 9.7 | 6.05 | 351.5 | 1.218 | 1.93 |

A long mirror slows the comparator's diode node, and twice the tail current
did not buy the time back. At slow the 4/1 mirror took the latency from 2.48
to 2.64 ns. The 4/0.5 mirror keeps the original W/L at four times the area.

The form with the 8/0.5 um pair went through a clean-clone sign-off run
(commit fa29110) and was then left out. Its wider gate sits on pk, and the
whole loop deck's frozen VCO at slow moved from -408 to -448 ppm of the fit.
The loop bench's model_error_pct at slow rose from 35.97 % (the same bench on
the earlier AMP_DET, hand run) to 39.95 %, 11 % worse, while tt went from
49.5 to 49.35 % and fast stayed at 19.2 %.

## 4. Fix

The mirror is 4/0.5 um and the offset resistor 3 kOhm (30 mV). The pair, tail,
followers, coupling and hold are unchanged, so pk and the tank see the load
they saw, and the divider bench's VCO swings are those of the earlier
detector to 0.001 mV. The offset bench gives the margins below (`make
detector-offset` on commit e7221d8, doc/runs/detector_offset.txt).

| Corner | Margin, mean, mV | Sigma, mV | Least of 200, mV | Mean over sigma |
|---|---|---|---|---|
| tt | 58.9 | 9.76 | 35.8 | 6.04 |
| slow | 60.1 | 9.07 | 38.4 | 6.62 |
| fast | 62.2 | 10.37 | 38.0 | 5.99 |

The divider bench gives the trip and release below (clean-clone sign-off run
of commit fc177c0, extracted divider).

| Corner | Trip, mV | Trip over divider minimum | Trip over VCO swing | Release, ns |
|---|---|---|---|---|
| tt | 351.5 (270.1) | 18.13 (13.93) | 0.417 (0.320) | 1.218 (1.204) |
| slow | 387.2 (297.2) | 3.89 (2.98) | 0.483 (0.371) | 1.623 (1.624) |
| fast | 344.1 (266.8) | 11.37 (8.82) | 0.398 (0.309) | 0.888 (0.873) |

Figures in brackets are those of the earlier detector. The trip stays above
the divider's least input and under half the VCO swing of the divider bench
at every corner. With the higher trip the decaying tank passes it sooner, so
the time from a collapse to the fall of amp_ok fell to 1.93, 2.25 and 1.62 ns
at tt, slow and fast (2.14, 2.48 and 1.82 before). The logic bench at its
typical values, with amp_trip at 0.352 V, gives lock low 2.0 ns after a
collapse (2.2 ns before).

Every sample of the vcooff rows holds in the clean-clone sign-off run of
commit fc177c0: 60 at tt and 20 each at slow and fast, with amp_ok under 1e-6
of vdd and pr - pk at least 21.0, 27.9 and 25.4 mV. In that run the loop
bench's model_error_pct is 49.4, 31.5 and 19.2 % at tt, slow and fast, and
the model bench counts 0, 26 and 0 invariant failures (30 at slow before).
