# Loop: one whole-transistor deck for the preset and the ten cycles

## 1. Design

The loop bench ran the whole transistor deck twice at every corner. The frozen
deck powered up with the pump frozen at the fit's preset and gave fVCO over
three reference periods, and the ten-cycle deck then repeated the same power-up
from the moved preset before its probe, release and ten cycles. The power-up
(100 ns at tt and fast, 140 ns at slow) was therefore simulated twice, and the
ten-cycle deck could only start once the frozen deck had ended.

The bench now runs one deck (loop_ten). It powers up with the pump frozen at
the fit's preset and stops at the end of the frozen window (108 ns at tt), where
its control script writes the MMD clock and the four filter nodes (vtune, the
integrating node and the two MIM plates) and reads the bench's answer from its
standard input ($<). The bench takes fVCO and the moved preset as before and
answers with a target for each node: its mean over the last 1 ns plus the move.
The deck forces each node to its target through 1 S for 0.5 ns and lets go. It
then waits one reference period, because the varactor bias follows a vtune step
with about 3 ns of lag, and probes, sets the reference phase and releases as the
ten-cycle deck did. The settling run and the pump and filter decks start from
the moved preset as soon as the frozen stop is reached, beside the rest of the
deck.

The move is added to each node's own value instead of setting the preset
itself, because the power-up lifts vtune above the integrating node by tens of
mV (note "Loop: preset taken from the whole deck's own oscillator"). The old
ten-cycle deck kept that offset by repeating the power-up, and the added move
keeps it too. The forcing sources are idle except for those 0.5 ns before the
probe. They set node voltages as .ic does at time zero and belong to the
testbench, not to the IP.

An answer of 0 ends the deck at once, so a preset that fails (a fit that does
not rise, an oscillator more than 2 % from the target) costs no further CPU. The
control script echoes the targets it applied, and the bench checks them against
the ones it sent.

## 2. Results at tt

Both runs simulate the schematic blocks with the extracted layout of the drawn
divider. The first is the sign-off run of commit b74eaec
(doc/runs/loop_tt.txt), the second `signoff sim -j 1 signoff/synth.toml loop
--corner tt` on this change (run folder /tmp/loop/after1).

| Figure | Two decks | One deck |
|---|---|---|
| Frozen fVCO, 84 to 108 ns | 4.07002 GHz | 4.07002 GHz |
| Deck preset | 0.6759 V | 0.6759 V |
| fVCO from probe to release | 4.06239 GHz | 4.06267 GHz |
| clk_fb edges from rst_n to the probe | 6 | 8 |
| Ten cycles: first error | 100.56 ps | 88.71 ps |
| ten_phase_error_max_ps | 100.56 | 93.12 |
| ten_count_errors | 0 | 0 |
| ten_correction_right | 1 | 1 |
| settle_locked, settle_phase_error_ps | 1, 5.53 | 1, 5.85 |
| settle_frequency_error_ppm | -2.99 | -1.04 |
| cosim_time_reversals | 15 | 11 |
| locked | 1 | 1 |
| power_mw | 25.12 | 25.14 |
| Model against settle, against loop_ten | 6.6 %, 27.3 % | 6.5 %, 29.7 % |
| model_error_pct | 27.29 | 29.70 |

The frozen window is the same stretch of the same deck, so its fVCO and the
moved preset are unchanged. The probe now comes two clk_fb edges later, so the
modulator's residue at the release differs, and the first error, the largest
error and the model's agreement with the ten cycles move with it. The model
starts from the same edge count, as before. model_error_pct is still above the
specification's 20 % and stays on the open list.

`LOOP_MODE=model` on the run folder printed every line of the run again
except its CPU lines.

## 3. CPU

Each run's CPU is printed by the bench in a `# cpu` line. The machine ran
loaded during the new run (about six of its eight cores busy), and the decks
that this change leaves alone took 2.2 to 2.4 times their earlier CPU, so the
two runs are compared part by part below, and the saving is measured on the
same day.

| Run | Two decks, b74eaec | One deck, /tmp/loop/after1 |
|---|---|---|
| vco fit | 62 s | 147.6 s |
| loop_frozen | 657 s | in loop_ten |
| loop_ten | 1493 s | 3501.6 s (220 ns, 83766 time points, 256338 iterations) |
| settle | 551 s | 1214.3 s |
| pump charge and filter | 122 s | 175.1 s |
| model runs | not split | 0.5 s |
| cpu_s | 2676 s | 5038 s |
| wall | 2588 s | 3695 s |

The one deck simulates 220 ns where the two decks simulated 108 and 204 ns. It
saves the second power-up up to the old probe (100 ns) and adds 8.5 ns of
preset and wait. The second power-up was measured on the same day by running
the old ten-cycle deck from the moved preset to its 100 ns probe alone
(/tmp/loop/oldten): 1273 s of CPU, 34524 time points and 104196 iterations.
The added 8.5 ns cost about 130 s at the same rate (about 3500 time points at
the deck's rate after the frozen stop), so one deck saves about 1140 s of CPU
and as much wall time at tt on this machine as it ran that day, about 18 % of
the bench's CPU and 24 % of its wall time. The rest of the two decks is
simulated in both.

## 4. Results at slow

The slow corner was run once on this change (`signoff sim -j 1 signoff/synth.toml
loop --corner slow`, run folder /tmp/loop/slow1), against the sign-off run of
commit b74eaec at slow as given in the datasheet.

| Figure | Two decks | One deck |
|---|---|---|
| Deck preset | 0.658 V | 0.6579 V (+48.4 mV from the fit) |
| Ten cycles: first error | 114.9 ps | 122.97 ps |
| ten_phase_error_max_ps | 131.7 | 127.93 |
| ten_count_errors, ten_correction_right | 0, 1 | 0, 1 |
| settle_phase_error_ps, settle_frequency_error_ppm | 12.4, -7.7 | 12.07, -5.35 |
| cosim_time_reversals | 66 | 69 |
| locked, power_mw | 1, 21.9 | 1, 21.86 |
| Model against settle, against loop_ten | 11.7 %, 43.7 % | 11.3 %, 40.1 % |
| cpu_s, wall | 2911 s, 2897 s | 4695 s, 3749 s |

The one deck took 3293 s of CPU for 260 ns (87731 time points), of which the
frozen stretch to 148 ns held 47759. fVCO from probe to release was 4.05965 GHz,
700 ppm below the target, so at slow the oscillator has not fully followed the
48 mV move one reference period after it, and the model starts from the vtune
of that frequency (0.6469 V), as it does for every run. The old ten-cycle deck's
power-up to its 140 ns probe was not run on the same day. Scaled from the frozen
stretch's time points, it held about 45000 time points, or about 1600 s at this
run's rate, less about 110 s for the added 8.5 ns.

## 5. Failures met

The bench first hid its own error when the deck ended before its frozen stop:
the stop answer written to the deck's closed input raised a broken pipe, which
replaced "the whole deck ended before its frozen stop". The unit test of that
case found it. The stop answer now ignores a deck that has ended.

A start from a DC operating point, which would shorten the power-up, did not
converge at tt. The whole deck and its analog part with the logic outputs
held at fixed levels both failed after dynamic and true gmin stepping, source
stepping and the transient operating point ("timestep too small"), as in note
"Loop: no DC operating point for the whole deck". The bias core alone converges
(19.8 uA per output).

## 6. What remains

The power-up is now the largest part of the loop bench's wall time, about
half of the deck's CPU at tt. In the frozen stretch of the new run the
oscillator starts only at about 54 ns, once the bias has come up, and is still
drifting (fVCO 4.0729 GHz at 80 ns, 4.0679 GHz at 104 ns, of which vtune
explains 0.8 MHz). A start with the bias core preset from its own operating
point and the supply at full value from time zero (/tmp/loop/bias/step, 60 ns)
moved the oscillator's first MMD edge from 54.1 to 52.4 ns only, so the wait is
set by the mirror gates that the bias currents charge in every block, not by
the bias core. A shorter start needs an operating point for those nodes.

At tt the bench took 3695 s of wall time in the new run and at slow 3749 s,
both above the 30 minutes that a third of its 90-minute time-out allows. The deck after the frozen stop
(probe, release and ten cycles) costs about as much again as the power-up.
