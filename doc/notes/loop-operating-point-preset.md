# Loop: whole deck preset from the analog part's operating point (not taken)

## 1. Design

The whole transistor deck powers up from 0 V under uic, and its oscillator
starts only once the bias currents have charged the mirror gates and filters of
every block. The change tried here presets those nodes, so that the frozen
window, the probe and the release can come earlier.

The preset comes from a DC operating point run inside the bench at its own
corner (loop_op). It holds synth_core without its digital chain (C2C, DRV, MMD,
DTC, PFD, PW_DET, BB_TRIM and the kit cells), with the PFD outputs held idle and
vtune held at the fit's preset. It converges at tt through the transient
operating point after gmin and source stepping fail on the floating lane and
mmd_clk nodes, in about 3 s. Its bias nodes were set by .ic, and the supply was
at full value from time zero.

Two hazards were met on short stopped decks (tt, 30 to 45 ns, schematic blocks
with the extracted divider).

| Try | What was seen | Cause |
|---|---|---|
| .ic on every op node, supply at 0 V at time zero | pb in the bias core fell from 0.615 V to 0.02 V at the first time point, and the oscillator started at 33 ns | uic left the supply at 0 V until the first step |
| .ic also on v(vdd) | pb still fell to 0.02 V at the first time point, oscillator from 6 ns, bias back by about 30 ns | uic starts the PSP devices' internal gate nodes (#gp, #si) at 0 V, and .ic cannot reach them ("IC on non-existent node") |
| nodes also forced through 1 S for 0.3 ns | bias held (pb 0.6148 V throughout) and the tank oscillated at once, but mmd_clk stopped from 4.5 to 21 ns | not found |
| bias nodes only, forced for 0.3 ns, with the tank kick (the trial, whole bench) | bias held and the tank oscillated at once, but mmd_clk stopped from 3.8 to 23.5 ns and the first clk_fb edge came at 26.1 ns | not found |

Forcing the divider's latch nodes was suspected first, but the stop stayed when
only the bias nodes were forced, so its cause is still open. A start without
uic (operating point with the .ic nodes held) had failed dynamic gmin stepping
after about 90 s and was stopped before it ended.

## 2. Timing of the trial

With clk_fb running from the start, the modulator's state at the release is
set by the clk_fb edges between the rise of rst_n and the probe (8 in the
current deck, which waits about 54 ns for its oscillator). The trial moved the
transistor deck's rst_n to 14 ns and the probe (TRANSISTOR_PROBE) to 62 ns at
every corner, so that the probe came 64 ns (eight reference periods) after
rst_n. The frozen window became 46 to 70 ns, and the deck ended at 182 ns
instead of 220 ns. The settling run and its RESET_RELEASE were left alone.

## 3. Results at tt

Both runs are `signoff sim -j 1 signoff/synth.toml loop --corner tt` on the same
day, on the schematic blocks with the extracted divider. The first is the
current bench (run folder /tmp/wtloop/base_tt_run), the second the trial
(/tmp/wtloop/after_tt_run). Other benches ran on the machine during both.

| Figure | Current | Trial |
|---|---|---|
| Frozen fVCO | 4.07002 GHz, 84 to 108 ns | 4.06974 GHz, 46 to 70 ns |
| Frozen vtune | 0.7108 V | 0.7169 V |
| Deck preset | 0.6759 V | 0.6770 V |
| fVCO from probe to release | 4.06267 GHz | 4.06096 GHz |
| clk_fb edges from rst_n to the probe | 8 | 7 |
| Ten cycles: first error | 88.71 ps | 108.64 ps |
| ten_phase_error_max_ps | 93.12 | 108.88 |
| ten_count_errors, ten_correction_right | 0, 1 | 0, 1 |
| settle_phase_error_ps | 5.85 | 5.71 |
| settle_frequency_error_ppm | -1.04 | 0.01 |
| cosim_time_reversals | 11 | 13 |
| locked | 1 | 1 |
| power_mw | 25.135 | 25.21 |
| Model against settle, against loop_ten | 6.5 %, 29.7 % | 6.6 %, 12.4 % |
| model_error_pct | 29.70 | 12.37 |

The current deck is itself not settled in its frozen window. Its fVCO over
24 ns windows ending 4 ns apart falls from 4.07093 to 4.07002 GHz (about 220 ppm
a step). The trial's window gives 69 ppm less, so the preset moved by 1.1 mV,
and the settling run, which starts from that preset, moved with it.

The probe came seven clk_fb edges after rst_n instead of eight, because the
divider output stopped until 23.5 ns and the first clk_fb edge after rst_n came
at 26.1 ns, so the modulator's residue at the release differed. The first error, the largest
error and the model's agreement with the ten cycles moved by far more than the
deck's own accuracy, so the trial judges a different start and is not taken.

## 4. CPU

The CPU of each part is from the bench's `# cpu` lines, and the time points and
iterations from the deck's rusage lines.

| Part | Current | Trial |
|---|---|---|
| vco fit | 88.2 s | 84.5 s |
| settle | 626.0 s | 723.4 s |
| loop_ten | 2173.7 s | 1921.6 s |
| loop_ten time points, iterations | 83766, 256338 | 74739, 230759 |
| loop_ten to the frozen stop | 37400, 112961 (108 ns) | 28346, 87130 (70 ns) |
| pump and filter | 85.4 s | 93.5 s |
| cpu_s | 2973.3 s | 2823.0 s |
| wall | 2362.2 s | 2010.5 s |

The trial saved about 11 % of the deck's time points and 12 % of its CPU, and
5 % of the bench's CPU. The oscillating deck costs more a nanosecond than the
current power-up, in which the oscillator is idle for 54 ns, so moving the
probe by 38 ns saves far less than 38/220 of the deck. The bench's 40 % cannot
come from the power-up alone. Even with the probe eight edges after a reset at
2 ns, the frozen window, the preset wait, the release and the ten cycles need
about 140 ns of oscillating deck.

## 5. What was not run

The slow and fast corners were not run with the trial. The transient settings
(MAX_STEP, method, tolerances) were not changed or measured. A trial that keeps
exactly eight clk_fb edges (for example rst_n after the second clk_fb edge,
found from the deck itself, and the probe at the eighth edge after it) was not
run, and neither was a second trial run to give the deck's run-to-run spread.
The trial's change to the loop bench and its tests is kept outside the project
(/tmp/wtloop/op-preset.patch) and was not committed.
