# Loop: measured pump charge, overlap and filter in the model

The loop bench compares the real-number model (settle_tb) with the settling run
and with the ten transistor cycles, cycle by cycle from each run's release.
model_error_pct is the worse of the two comparisons, and the locked row allows
20 %. The model used to keep the typical pump currents, reset overlap and
filter at every corner and to start from the preset. It now starts from each
run's own start and takes the pump, PFD and filter figures from small decks at
the bench's corner:

| Parameter | Source |
|---|---|
| pump_up | slope of the charge per cycle against the clk_fb skew, vtune held at the preset |
| pump_dn | pump_up less the zero-skew charge over the overlap, so the model balances where the transistors do |
| pfd_overlap | mean UP and DN overlap of the zero-skew cycles |
| lf_r, lf_c1, lf_c2 | LF impedance at 10 kHz and 1 GHz |
| release_step | vtune after the release minus before, from the run itself |
| start vtune | settling run: vtune held from probe to release; ten cycles: the moved fit at the frequency held from probe to release |
| fb_edges | clk_fb edges from rst_n to the probe, so the modulator reaches the release in the deck's state |

## 1. First attempt: charge deck with kit drivers

The first charge deck clocked PFD and CP through two kit inverters on each
input, with BIAS feeding the pump. The table lists the loop bench's results
(schematic, settling run and ten transistor cycles; tt is this run, slow and
fast the runs before it).

| Corner | Against settle | Against loop_ten | model_error_pct |
|---|---|---|---|
| tt | 12.1 % | 29.3 % | 29.3 % |
| slow | 19.9 % | 29.0 % | 29.0 % |
| fast | 14.5 % | 23.7 % | 23.7 % |

The tt figures of that run were pump_up 200.8 uA, pump_dn 202.1 uA, overlap
338.8 ps, R 10.90 kOhm, C1 26.33 pF and C2 2.211 pF, which put the model's
balance at +2.2 ps. Against the settling run the model followed every cycle of
the pull-in within 3.5 ps and then held about 9 ps above it: over the last 25
cycles the model averaged +1.8 ps and the settling run -7.3 ps. The worst cycle
was 36 (model -8.9 ps, settle -21.0 ps).

## 2. Second attempt: charge deck with the loop's own drivers

The zero-charge skew depends on the edges that reach the PFD. In the loop
clk_ref comes from REF_RX on the 200 ps pad ramp and clk_fb from the DTC, each
with its own edge rate and load, and neither looks like a kit inverter. The
charge deck now drives clk_ref through the pad and REF_RX and clk_fb through
the MMD buffers and the DTC at half a period's code, with the settling deck's
BB_TRIM, BB_FLOP and wire loads. A first run finds the lag of the clk_fb path,
and the skews are read back at the PFD inputs at vdd/2, as the loop bench
reads its phase errors. The MMD pulse is two divider periods long, as in the
loop, because with a half-period pulse the DTC at slow gave a single clk_fb
edge.

The zero-charge skews of the two decks are given below (charge deck of the loop
bench, schematic; slow at vtune 0.535 V, the earlier slow lock point, and fast
at 0.60 V, neither taken from a frozen run),
next to the static offset of the settling runs.

| Corner | Kit drivers | Loop drivers | Settling run offset |
|---|---|---|---|
| tt | +2.2 ps | -4.4 ps | -7.3 ps (this run) |
| slow | -2.4 ps | -12.5 ps | -15.3 ps (see the static offset note) |
| fast | +9.9 ps | +5.5 ps | -0.1 ps (see the static offset note) |

The loop's own drivers move the balance toward the settling run's offset at
every corner, by 4 to 10 ps. The gain and overlap barely move (196.9 uA and
339.8 ps at tt, 232.2 uA and 472.4 ps at slow, 180.9 uA and 254.9 ps at fast).
With these figures the tt run, read back from its saved waveforms, gives 5.3 %
against the settling run (worst cycle 7, model 46.3 ps, settle 51.6 ps) and
32.8 % against loop_ten, so model_error_pct is 32.8 %. At slow a frozen run
and a settling run were repeated without the ten cycles (loop bench parts,
slow, schematic): the deck preset moved to 0.5783 V (+43.2 mV, fVCO -2920 ppm
at the fit's preset), the settling run locked with 16.74 ps over the last 25
cycles (mean -13.8 ps), and the model with the loop drivers' figures (pump_up
229.4 uA, pump_dn 224.0 uA, overlap 472.4 ps, R 12.23 kOhm, C1 28.96 pF, C2
2.431 pF) came to 7.5 % against it, with a tail mean of -12.2 ps and the worst
cycle 20 (model -30.7 ps, settle -38.2 ps). Fast has not been rerun, and the
ten cycles at slow and fast have not been compared with this deck.

## 3. The ten transistor cycles

The ten-cycle comparison now sets model_error_pct, and its worst cycle is the
last (tt: model 40.5 ps, transistors 73.5 ps). Both start near 107 ps, but the
transistors hold 103 to 107 ps for six cycles while the model pulls in by
about 5 ps a cycle. The whole deck's oscillator is not the cause. Its
frequency follows vtune with the fit's slope from 100 ns on (fVCO less the fit
slope times the vtune change stays within 0.5 MHz of 4.0580 GHz from 100 to
204 ns), and the oscillator alone settles a 10 mV vtune step to 93 % within
4 ns and fully within 10 ns (VCO with its coil, divider and detector, tt,
schematic).

Two things in the whole deck take charge away from the model's path, and both
were found in a repeat of the ten-cycle run at tt with a 0 V source between CP
and vtune (whole transistor deck, schematic; its phase errors run 2.3 to 5.4 ps
below the saved run's).

| Check | Whole deck | Model's figure |
|---|---|---|
| CP charge a cycle per ps of error (plus 4.4 ps) | 179 to 188 uA | 196.9 uA |
| BIAS ib_cp from 100 ns on | 0.3596 to 0.3599 V, settled | |
| vtune less the ideal LF driven by the measured CP current | -1.5 mV in cycle 1, about -3 mV from cycle 3 | 0 |
| integrating plate less the same | -0.1 to -0.4 mV | 0 |

The pump therefore delivers 5 to 9 % less charge in the whole deck than in the
charge deck, with its bias settled. The rest of the charge is held on vtune
beside LF, about 0.75 pF going by the deficit on both plates, which matches the
VCO's varactors seen from vtune. The VCO deck above, stepped by 10 mV through
200 Ohm, draws 13.4 fC, so the oscillating VCO loads vtune with 1.34 pF for
slow changes. Neither the settling deck (behavioural oscillator, 30 fF of wire
on vtune) nor the model has this load.

As checks only, and not as a fix, the model was rerun from the saved tt run
with its figures changed by hand:

| Model change | Against loop_ten |
|---|---|
| none (loop drivers) | 32.8 % |
| pump currents x 0.8 | 19.5 % |
| pump currents x 0.85 | 22.7 % |
| lf_c2 + 0.75 pF | 25.4 % |
| pump currents x 0.92 and lf_c2 + 0.75 pF | 20.2 % |

The two whole-deck effects together account for nearly all of the ten-cycle
gap. What is left to do is to measure both where the model can take them: the
VCO's load on vtune (a capacitance behind the varactor gates' 5 kOhm bias feed,
so it belongs in the VCO model's tuning port) and the pump's charge gain with
its loads in the whole deck. The settling deck also lacks the VCO's load on
vtune, which matters for the settling run as a stand-in for the whole loop.

## 4. Sign-off run

The clean-clone sign-off run of commit 6fd4741 measured the charge deck on the
loop's own drivers at every corner and gave the figures below (loop bench,
schematic).

| Corner | Against settle | Against loop_ten | model_error_pct |
|---|---|---|---|
| tt | 6.8 % | 33.0 % | 33.0 % |
| slow | 7.8 % | 37.4 % | 37.4 % |
| fast | 7.2 % | 26.4 % | 26.4 % |

The loop drivers bring the settling comparison within 8 % at every corner,
but the ten-cycle gap stays, and at slow it grew from 29.0 to 37.4 %. The row
stays open until the VCO's load on vtune and the pump's charge in the whole
deck are model parameters.
