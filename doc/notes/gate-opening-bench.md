# Gate opening bench

## 1. Design

The gateopen bench (`python3 benches/measure.py gateopen`) runs one lane deck of
the gate bench. The gate is held closed for 12 ns while the divider settles its
quadrature, and is then opened and closed at 5 phases each way, spread evenly
over one output period at 2.05 GHz. Each edge follows the last after 4 periods
plus a tenth of a period, and the deck stops 4 periods and 1 ns after the last
closing, at 33.2 ns. The deck builder and every check come from the gate bench
itself (lane_deck, sweep_part, runt_figures, sweep_error_count and
sweep_failure), so the rest and hold rules are those of the full sweep. The
bench prints the runt figures of its own sweep, sweep_errors and
opening_errors, the sum of sweep_errors and runt_pulses. runt_pulses is left
out where the sweep does not hold and counted no runt, as in the gate bench,
and then adds nothing to opening_errors.

The row gate_opening (gateopen.opening_errors, at most 0) judges the short sweep,
and the fault gate_clock_wrong_phase is judged on that row instead of
gate_sweep. The gate bench, its 64 offsets and the row gate_sweep are
unchanged.

To serve both benches, the sweep in the gate bench's code is described by a
Sweep of offsets, parts and whether part 0 opens with the steady window. Every
function takes it as an optional argument whose default is the gate bench's
own sweep (64 offsets, 3 parts, steady start).

## 2. Number of offsets

The wrong-phase gate keeps its lanes toggling for 2.6 to 3.3 periods after a
closing at slow, against 1.7 to 2.4 for the clean gate. The rest check looks at
the period before the next opening, which begins 3 periods plus half an offset
step after the closing. Fewer offsets therefore leave more rest, and the
closings fall at other phases. The patched gate gave the figures below at slow
(run in a copy of the worktree with the fault's patch applied). The margin is
the time by which the latest lane is still outside its rest band (under 10 % or
over 90 % of the supply) after the rest check has begun, at the worst judged
closing.

| Offsets | Simulated time, ns | sweep_errors | runt_pulses | Margin, ps | CPU, s |
|---|---|---|---|---|---|
| 2 | 21.5 | 0 | 2 | not measured | 50.0 |
| 3 | 25.4 | 0 | 0 | -48.9 | 51.4 |
| 4 | 29.3 | 2 | not given | +10.5 | 58.7 |
| 5 | 33.2 | 4 | not given | +120.2 | 70.1 |

Four offsets is the shortest sweep that meets the aim, but its one caught
closing lies only 10.5 ps inside the check. Five offsets catch two closings, at
+120.2 ps and +47.1 ps, for about 12 s more CPU a corner, so the bench uses
five. With five offsets the clean gate's lanes are at rest at least 119 ps
before the check begins at slow, 260 ps at tt and 280 ps at fast.

## 3. Figures at each corner

The table below gives every figure of the bench with five offsets, from
`signoff sim -j 1 signoff/synth.toml gateopen --corner X` on the worktree
(clean) and on the patched copy. The divider is the extracted layout of
CML_DIV2, and every other block is its schematic.

| Figure | Clean tt | Clean slow | Clean fast | Patched tt | Patched slow | Patched fast |
|---|---|---|---|---|---|---|
| sweep_errors | 0 | 0 | 0 | 0 | 4 | 0 |
| rest_errors | 0 | 0 | 0 | 0 | 4 | 0 |
| late_openings | 0 | 0 | 0 | 0 | 0 | 0 |
| runt_pulses | 0 | 0 | 0 | 40 | not given | 40 |
| swallowed_pulses | 0 | 0 | 0 | 20 | 0 | 0 |
| enable_edges | 10 | 10 | 10 | 10 | 10 | 10 |
| gated_pulses | 19 | 19 | 20 | 20 | 20 | 25 |
| missed_openings | 0 | 0 | 0 | 0 | 0 | 0 |
| min_pulse_pct | 99.2468 | 94.5719 | 98.6828 | 68.9263 | 88.0813 | 51.0153 |
| offset_gap_pct | 20.0072 | 20.0221 | 20.0045 | 20.0178 | 20.0246 | 20.0102 |
| lane_delay_ps | 315.336 | 432.335 | 238.002 | 658.032 | 432.405 | 231.308 |
| Simulator CPU, s | 75.3 | 65.8 | 80.8 | 91.3 | 70.1 | 68.0 |

At tt and fast the wrong-phase gate cuts every pulse in flight and the short
sweep counts 40 runts at each corner, but its lanes come to rest in time, so
sweep_errors stays at 0. The gate bench behaves alike over its whole sweep
(sweep_errors 9 at tt and 0 at fast, with 516 runts at each), and no number of
offsets can raise sweep_errors at fast. The row therefore reads opening_errors,
which counts the runts as well: 40, 4 and 40 at tt, slow and fast for the
wrong-phase gate, and 0 at every corner for the clean gate (figures of the runs
above, summed; the bench was not rerun after opening_errors was added).

The same runs with four offsets gave sweep_errors 0 for the clean gate at every
corner (CPU 48.9 s at tt, 49.1 s at slow, 58.9 s at fast) and 32 runts for the
patched gate at tt and fast (69.5 s and 72.8 s).

## 4. CPU saved

The fault's runs of the gate bench in the last faults-only sign-off took the
simulator CPU below, from their own `# cpu` lines, against the short
bench's patched runs above. Both were made on the shared machine, where the
CPU of a deck follows the load (the same decks of the gate bench took 817.4 s
and 659.1 s at tt, section 5).

| Corner | Gate bench, s | gateopen, s |
|---|---|---|
| tt | 1217.3 | 91.3 |
| slow | 1131.8 | 70.1 |
| fast | 1111.2 | 68.0 |
| Sum | 3460.3 | 229.4 |

The fault's runs cost about 3230 s less. The gateopen bench also runs on the
clean design in every sign-off, which adds 221.9 s (the clean runs above), so
the sign-off saves about 3010 s of CPU in all.

## 5. Gate bench after the change

Every deck of the gate bench (the three sweep parts and the steady decks at
1.95 and 2.0 GHz) was generated by the code before and after the change and
compared as text, and they are equal. The gate bench was then rerun at tt on
the worktree, with the figures below against the run at tt of the last
sign-off, made on a clean clone. Every figure is equal to the printed digits.
That run predates sweep_errors, which follows from rest_errors, late_openings
and offset_gap_pct. The machine was less loaded in the second run, which sets
the difference in CPU.

| Figure | Clean-clone run | After the change |
|---|---|---|
| duty_pct | 51.2447 | 51.2447 |
| lane_duty_pct | 50.1434 | 50.1434 |
| edge_ps | 28.3104 | 28.3104 |
| gate_power_mw | 2.12539 | 2.12539 |
| lane_power_mw | 2.84968 | 2.84968 |
| fb_power_mw | 0.637221 | 0.637221 |
| fb_delay_ps | 204.936 | 204.936 |
| runt_pulses | 0 | 0 |
| swallowed_pulses | 0 | 0 |
| enable_edges | 128 | 128 |
| gated_pulses | 245 | 245 |
| missed_openings | 0 | 0 |
| min_pulse_pct | 99.2466 | 99.2466 |
| rest_errors | 0 | 0 |
| late_openings | 0 | 0 |
| offset_gap_pct | 1.57479 | 1.57479 |
| lane_delay_ps | 315.489 | 315.489 |
| sweep_errors | not printed | 0 |
| rx_upper_v | 0.686656 | 0.686656 |
| rx_lower_v | 0.578923 | 0.578923 |
| hysteresis_mv | 107.733 | 107.733 |
| rx_delay_ps | 148.28 | 148.28 |
| bias_ua | 19.8801 | 19.8801 |
| bias_spread_pct | 0 | 0 |
| bias_off_na | 0.0246344 | 0.0246344 |
| bias_start_us | 0.0500309 | 0.0500309 |
| Simulator CPU, s | 817.4 | 659.1 |

## 6. What was not run

The fault was planted by hand in a copy and judged with `signoff sim`, and
signoff's own fault run was not made. The patched runs with 2 offsets at slow
and with 4 offsets at tt kept only their printed figures, because later runs
reused their folders. Two and three offsets were not run at tt or fast, since
they already miss the fault at slow. The gate bench was rerun at tt only.
