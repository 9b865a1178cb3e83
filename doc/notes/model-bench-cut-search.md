# Model bench: no further exact cut at tt

## 1. Result

No cut was kept. The candidates left after the cuts of the note "Model bench:
exact cuts of the model and the line sweeps" were measured at tt, and each one
either moves a figure by more than its deck's own accuracy or saves less than
2 % of the bench's CPU. The aim of 40 % less CPU therefore needs a change in
what the bench judges (section 6), which this note does not make.

All figures are from the schematic blocks at tt on commit 6662d98. The bench
run is `signoff sim -j 1 signoff/synth.toml model --corner tt` (run folder
`build/signoff/synth.sim.model/spec/model/tt`, not kept), and the hand runs
took their decks and parameter file from it. Slow and fast were not run.

## 2. Baseline

The baseline run printed lock_us = 14.38, frac_spur_dbc = -51.21 (F = -1024,
1953 kHz) and invariant_failures = 0. Its CPU by part is listed below, with a
machine load of 5 to 8.

| Part | CPU, s |
|---|---|
| vco | 447.8 |
| divider | 193.6 |
| dtc (DTC and BB_TRIM) | 322.0 |
| pump | 395.5 |
| bbdecision | 208.9 |
| filter, ref_rx, bias, mmd, compile | 43.4 |
| lock | 4.2 |
| spur | 323.1 |
| logic bench | 111.4 |
| total | 2049.8 |
| wall, 3 workers | 785.4 |

The block runs took 612 s of wall time against 537 s for their CPU shared by
three workers, and the model runs 174 s against 146 s. The pool is already
close to balanced, so the wall time falls only with the CPU.

## 3. VCO deck settling

The judged window of each segment was compared with the same 2.5 ns window
moved earlier in the baseline's own waveform. A shorter settling time would
give at least these differences, and more where the previous segment had
also settled less. The worst over the segments is listed below.

| Window moved earlier by | After a vtune step (24 segments), MHz | After a band change (7), MHz |
|---|---|---|
| 1 ns | 0.39 | 0.07 |
| 2 ns | 0.75 | 0.16 |
| 4 ns | 1.59 | 0.36 |
| 6 ns | 2.66 | 0.61 |

After a vtune step the frequency still moves by about 0.4 MHz a nanosecond
at the end of the 11 ns wait, so that wait is not longer than the deck needs.
The band change could lose about 4 ns for 0.36 MHz, which would save 28 ns of
the 510 ns transient (about 25 s of CPU). That was not taken, because any
change of the table moves the spur figure by more than the saving is worth
(section 4 of the exact-cuts note).

A table of three vtune points per band was judged against a cubic through the
four measured points of each band. Its straight segments would miss that
curve by 5.9 to 7.3 MHz, against 3.3 to 4.1 MHz for the four points, so the
cheaper table is not the same fit and was not run.

## 4. Pump release deck

The release deck was run by hand at a larger and a smaller time step, with
everything else as in the baseline's deck. The figures are listed below. The
CPU was taken at loads of 5 to 8, and the baseline's is the pump part less its
other decks.

| Time step | release_step, mV | Worst dummy gap, mV | CPU, s |
|---|---|---|---|
| 10 ps | 0.374 | -13.350 | 508 |
| 20 ps (baseline) | 0.422 | -13.285 | about 320 |
| 40 ps | -1.115 | -13.207 | 185 |

At 40 ps the release step changes sign and moves by 1.5 mV, against 0.05 mV
between 20 and 10 ps, so the deck keeps its 20 ps step.

## 5. Model runs

vvp spends about 44 % of a spur run in dynamic casts behind its variable
reads. To find which processes still cost most, one wake-up at a time was
removed in a scratch copy of the model, and each copy ran the same short spur
run (F = -1024, 2 us settle, 256 cycles, the baseline's parameter file) under
callgrind. The outputs were identical here, but these are attributions only,
because VT_WIN and the divider drive the loop.

| Model | Instructions |
|---|---|
| as committed | 3.801 G |
| without VT_WIN waking on vtune | 3.567 G |
| without the hold check of the monitor waking on vtune | 3.753 G |
| without the divider waking on the VCO frequency | 3.377 G |

About 0.6 G of each count is start-up. Only the monitor's hold check can be
rewritten to wake while holding alone without any risk to the loop, and it
is 1.5 % of the run. A guard on the divider's sense level would save part of
its 13 %, but its sense output would then go stale. Together that is about
20 to 40 s of the 438 s of model runs, so neither was taken.

## 6. Where the 40 % must come from

The largest parts, the VCO deck, the pump's release deck, the spur runs, the
line sweeps and bbdecision, are each set by what they judge. Reaching the aim
needs one of the following, which is for the specification's owner to decide:

- The VCO table is taken from the vco bench's own deck instead of a second
  transient (about 450 s at tt).
- release_step and pw_threshold are taken at their defaults or from the pump
  bench (about 390 s at tt).
- Fewer spur fractions or shorter records, which the spur-record note argues
  against.
