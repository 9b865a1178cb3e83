# AMP_DET: release on a decaying tank

After an amplitude collapse in LOCKED, CML_DIV2 runs on at its f_SO once the input falls
under its sensitivity, and the gate closes only after amp_ok falls and two lane periods
pass. AMP_DET held amp_ok for 7.2 ns after a collapse, and the model counted 128 invariant
1 failures in the amp_collapse scenario (see the note on divider edges after an amplitude
collapse).

## 1. Tank decay in the model

An unpowered tank's envelope decays as

A(t) = A1 + (A0 - A1) exp(-t / tau), tau = 2 Q / omega

where A0 is the amplitude before the change and A1 the new one. The model's VCO now follows
this envelope in 10 ps steps whenever a scenario changes the amplitude of a running VCO
(new parameter `vco_tau`). Start and stop are still taken at once, because `vco_start`
already holds the growth. The default tau of 0.864 ns is 2 Q / omega for the coil's Q of
11 at 4.054 GHz (the coil's pi model). The varactor's Q of 14 to 65 lowers the tank's Q
below the coil's, so a real tank decays somewhat faster than this. The invariant checks
were not changed.

In the model, amp_ok falls amp_release after the amplitude passes under amp_trip, as
before. The amp_collapse scenario (bench_ip, typical defaults otherwise) gives the limit.

| tau | amp_release | Invariant 1 failures | Lock low after |
|---|---|---|---|
| 0.864 ns | 1.4 ns | 0 | 2.4 ns |
| 0.864 ns | 1.8 ns | 4 | 2.8 ns |
| 0.864 ns | 7.2 ns | 90 | 8.2 ns |
| 0.6 ns | 0.6 ns | 0 | 1.3 ns |
| 0.6 ns | 1.0 ns | 2 | 1.7 ns |

## 2. Detector

The divider bench's detector case now lets the envelope decay with tau = 0.864 ns instead of
falling linearly in 1 ns, and the release is timed from the envelope's fall through the
trip level to the last fall of amp_ok. A fall of amp_ok while the amplitude holds fails the
case. The old detector gave 6.2 ns on this envelope (tt, schematic).

The 0.5 pF hold capacitor discharged at 40 mV/ns and set most of that. It is now 50 fF
with a 40 uA sink, so pk falls faster than the envelope, and the ripple at full swing is
28 mV (tt). The followers then rest at 20 uA each, so the replica was halved in width and
the reference follower's sink doubled to keep their current densities. The comparator's
tail went from 10 to 80 uA with shorter mirror loads, and the first output inverter was
doubled. These steps first raised the trip to 441 mV at tt. Halving the offset resistor
to 1.5 kOhm and doubling the reference follower's sink brought it back to 270 mV.

| Corner | Run | Trip | Release from the trip | Trip over swing |
|---|---|---|---|---|
| tt | divider bench, schematic | 270.1 mV | 1.204 ns | 0.325 |
| slow | detector case only, schematic | 297.2 mV | 1.624 ns | not run |
| fast | detector case only, schematic | 266.8 mV | 0.873 ns | not run |

The tt divider bench also gave a detect_ratio of 8.83 and a sense_ratio of 0.037. In the
model's amp_collapse scenario at tau = 0.864 ns, the tt pair (0.270 V, 1.204 ns) and the
slow pair (0.297 V, 1.624 ns) each give 0 failures, with lock low 2.2 and 2.5 ns after the
collapse. At tau = 0.6 ns the tt pair gives 6 failures.

Two other attempts were not kept. A second gain stage, a copy of the mirror device against
half the tail current, switched at the pair's balance, but the trip fell to 216 mV and the
release rose to 1.35 ns. With that stage, a resistor from the comparator's output to its diode node held
the output near balance and gave 1.17 ns at a 230 mV trip. The rest of the delay lies in the
comparator, whose overdrive at the trip is under 20 mV because the rectifier's output moves
little at small amplitudes. The margin against a faster tank (tau 0.6 ns) is still open.

The model bench at tt took the detector's figures from the divider bench's new case (trip
0.270 V, release 1.204 ns) and counted no invariant failure (invariant_failures 0, blocks on
the schematic). In the model checks, the collapse_drop case of the invariant testbench must
now count no failure at all. With an instantaneous collapse (vco_tau 0) it counts 30
failures of invariant 1, with the defaults none.
