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
| Mirror 4/0.5, string 30 mV | 58.9 / 9.7 | 6.05 | 351.5 | 1.218 | 1.93 |
| Mirror 4/0.5, pair 8/0.5, string 30 mV (kept) | 52.6 / 7.6 | 6.87 | 329.4 | 1.203 | 1.97 |

A long mirror slows the comparator's diode node, and twice the tail current
did not buy the time back. At slow the 4/1 mirror took the latency from 2.48
to 2.64 ns. The 4/0.5 mirror keeps the original W/L at four times the area,
and the wider pair gives the input more gain over the mirror's offset.

## 4. Fix

The mirror is 4/0.5 um, the pair 8/0.5 um and the offset resistor 3 kOhm
(30 mV). The tail, followers, coupling and hold are unchanged, so the tank sees
the same load (the divider bench's VCO swings moved by under 0.01 mV).

| Corner | Margin, mean, mV | Sigma, mV | Least of 200, mV | Mean over sigma |
|---|---|---|---|---|
| tt | 52.6 | 7.65 | 33.6 | 6.87 |
| slow | 53.0 | 7.25 | 34.9 | 7.31 |
| fast | 55.6 | 7.95 | 36.2 | 7.00 |

The divider bench gives the trip and release below (extracted divider).

| Corner | Trip, mV | Trip over divider minimum | Trip over VCO swing | Release, ns |
|---|---|---|---|---|
| tt | 329.4 (270.1) | 16.99 (13.93) | 0.391 (0.320) | 1.203 (1.204) |
| slow | 361.3 (297.2) | 3.63 (2.98) | 0.451 (0.371) | 1.577 (1.624) |
| fast | 322.5 (266.8) | 10.66 (8.82) | 0.373 (0.309) | 0.913 (0.873) |

Figures in brackets are those of the earlier detector. The trip stays above
the divider's least input and under half the least VCO swing at every corner.
With the higher trip the decaying tank passes it sooner, so the time from a
collapse to the fall of amp_ok fell to 1.97, 2.26 and 1.70 ns at tt, slow and
fast (2.14, 2.48 and 1.82 before). The logic bench at its typical values, with
amp_trip at 0.329 V, gives lock low 2.0 ns after a collapse (2.2 ns before).

Every sample of the vcooff rows holds: 60 at tt and 20 each at slow and fast,
with amp_ok under 1e-6 of vdd and pr - pk at least 21.0, 27.9 and 25.4 mV.
