# Model bench: exact cuts of the model and the line sweeps

## 1. Result

Three cuts were kept. The real-number model gives the same output in fewer
variable reads, BB_TRIM is swept at 5 ns a code instead of 8 ns, and the DTC
at 6 ns a code at tt and fast. Together they save about 30 % of the bench's
CPU at tt on this machine, so the bench is still about twice the aim of
800 s a corner.

The two complete runs at tt are listed below (model bench, schematic blocks
with the drawn divider, runs `/tmp/model/base` on the tree before the cuts and
`/tmp/model/final` after them). The machine was shared, with a load of about
6 during the first run and about 8.5 during the second, and parts whose decks
did not change moved by 8 to 16 % between the runs. The paired runs of
section 2 and 3 are the figures to use for each cut.

| Part | Before, s | After, s |
|---|---|---|
| vco | 788.5 | 662.2 |
| divider | 388.1 | 357.7 |
| dtc (DTC and BB_TRIM) | 653.1 | 417.0 |
| pump | 685.7 | 595.1 |
| bbdecision | 416.2 | 348.2 |
| filter, ref_rx, bias, mmd, compile | 96.0 | 86.9 |
| lock | 14.1 | 11.0 |
| spur | 1193.5 | 567.0 |
| logic bench | 370.9 | 184.1 |
| total | 4606.2 | 3229.3 |
| wall, 3 workers | 1601.9 | 1188.3 |

Both runs print lock_us = 14.38, invariant_failures = 0 and the same
parameter file except the two line tables. frac_spur_dbc moved from -51.37 to
-51.21 dBc (section 4).

## 2. Model

Profiling vvp on a spur run showed that about 40 % of its time goes to
dynamic casts inside every read of a real or vector variable. A variable read
costs about 1000 to 1500 instructions, while a delay or an event costs about
250, so the model's cost is set by the reads it makes at each VCO edge
(about 120 before the cut). The model now keeps, between edges, what only
changes at other events:

| Module | Kept between edges | Searched or set again |
|---|---|---|
| vco_model | band curve segment (end points, rise and run) | when vtune leaves the segment or the band changes |
| cml_div2_model | sensitivity table segment | when the frequency leaves the segment |
| filter_model | C1 + C2, tau and the R end point of the current | once after the file is read, and at each new current |

The equations are unchanged and are evaluated in the same order, so the
output is bit for bit the same. This was checked on the outputs of the
short spur run below, the full spur run at F = -1024 against the base run's
log, the three cold starts, the whole logic bench (`+scenario=all`) with the
tt parameter file, `make model-check` (same lines as before) and
`make logic-bench` (failures 0).

Instruction counts of one spur run at F = -1024 (valgrind, 1 us settle and
128 cycles, tt parameter file of the base run, start-up of about 0.6 G
included) are listed below.

| Model | Instructions |
|---|---|
| before | 3.081 G |
| filter constants and static advance | 2.916 G |
| and static table functions | 2.844 G |
| and the VCO segment | 2.337 G |
| and the divider segment | 2.181 G |

The same full spur run took 39.6 s with the new model, against about 63 s a
run in the base bench. The logic bench took 273 s with the old model and
226 s with the new one, run one after the other on the loaded machine.

Lanes that toggle while no monitor reads them cost little here. The four
OUT_GATE flops on gated lanes take 2.4 % of a spur run, and VT_WIN with the
monitor's vtune wake 6.6 %. The tank envelope loop runs only in the collapse
scenario, for about 10 ns. These were left as they are.

## 3. Line sweeps

The dtc bench's sweep now takes a period, an input high time and a code
change time. Its own defaults give the same decks as before (compared as
text at tt, slow and fast), and the model bench passes shorter ones.

The earlier failures at shorter periods (model bench CPU cuts note) were in
the deck. The run now stops half a nanosecond before the input edge after
the last code, and the first input edge comes one period after the start, so
the line starts high for its input high time at any period.

BB_TRIM takes its code 1.5 ns after the input edge, once the output edge has
passed (at most 0.97 ns at slow), its input is high for 2 ns, and the period
is 5 ns. That leaves 3.5 ns between the code change and the next edge. The
tolerance is 0.1 ps per code, about a tenth of a trim step and close to the
0.07 ps that the sweep's 10 ps time step is known to give.

| Corner | Worst difference from the 8 ns deck, ps | CPU at 8 ns, s | CPU at 5 ns, s |
|---|---|---|---|
| tt | 0.0002 | 182.9 | 117.5 |
| slow | 0.0001 | 200.7 | 140.9 |
| fast | 0.0002 | 167.1 | 124.3 |

The DTC must take its code while its loaded nodes are held low, which at slow
lasts until 4.7 ns after the edge, so its period is shortened at tt and fast
only, with the code change as before. The tolerance is again 0.1 ps per code,
about 1 % of a DTC step.

| Corner | Worst difference from the 8 ns deck, ps | Mean, ps | CPU at 8 ns, s | CPU at 6 ns, s |
|---|---|---|---|---|
| tt | 0.097 | -0.068 | not run beside it | 367.0 |
| fast | 0.0055 | -0.0006 | 399.7 | 336.9 |

At tt the best-fit slope moved from 8.14624 to 8.14590 ps a code, and the
trimmed DTC gain stays at 61.38 codes per MMD input period. The tt
reference is the base run's table. The slow and fast references are 8 ns
decks run here with the corner's models and the base run's cell netlist.
Every pair was run on the same machine at the same time.

## 4. Spur figure after the table change

With the new DTC table the worst line stayed at F = -1024 and 1953 kHz and
moved from -51.37 to -51.21 dBc. The other fractions moved by up to 8.6 dB
(F = 16384, whose largest line moved from 31.25 MHz to 1.69 MHz), because
the LMS and bang-bang loop settles into a different pattern when a delay
changes by a few hundredths of a picosecond. The model itself gives the same
record for the same parameter file (section 2). The figure's spread over such
changes is therefore a property of the model and its record, not of the cut,
and is left for the spur-record note to take up.

The fault vco_band_bit_order is still caught. With its patch applied to a copy
of the tree after the cuts, the cold starts at F = 0 and F = -26214 found no
lock, and the bench printed lock_us = 39.9 (run `/tmp/model/fault`, tt,
2917 s of CPU, 994 s of wall time).

## 5. Tried and not kept

BB_TRIM at 4 ns a code with the code moved 3.0 ns after the edge, as in the
8 ns deck, gave code 0 36 ps late and code 64 18.7 ps late (tt, 98 s of CPU),
because the line had 1 ns to settle after a code change. The line needs
several nanoseconds after its code moves, which set the 3.5 ns kept above.

Shorter VCO settling was not run. The VCO bias settling note already puts the
lag at 11 ns after a vtune step at about 0.5 MHz, so the deck keeps its
settling times. bbdecision, the pump decks, the divider bisection and the
VCO deck were read for work done twice. The pump's zero-charge skew is
measured both in the pump charge deck and in bbdecision's coarse run, but
the two decks load clk_ref and clk_fb differently, and bb_offset is taken
against the zero of its own deck, so neither was dropped.

## 6. Where the cost remains

After the cuts the largest parts at tt are the VCO deck (about 660 to 790 s),
the pump's release deck (about 500 s), the spur runs, bbdecision and the DTC
deck. Reaching 800 s a corner would need one of these to be judged
differently (fewer spur fractions or shorter records, or a VCO table shared
with the vco bench), which this note does not do.
