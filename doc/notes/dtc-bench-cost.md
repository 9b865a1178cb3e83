# DTC bench: the two sweeps side by side, no cut in CPU

The DTC bench now runs the DTC sweep and the BB_TRIM sweep on two threads
(dtc.WORKERS), as the model bench already does. The decks are unchanged, so
every printed figure is unchanged, and the wall time falls to that of the DTC
sweep. The CPU did not fall.

## 1. Where the CPU goes

Each sweep is one transient of 130 cycles of 8 ns (two warm-up cycles and one
cycle a code) at a fixed 10 ps step. ngspice rusage of the first 40 ns of each
deck at tt (hand runs, schematic) gave the split below.

| Deck | Equations | Iterations a point | CPU for 40 ns, s | Share of the bench |
|---|---|---|---|---|
| dtc | 558 | 2.86 | 9.7 | about 65 % |
| bb_trim | 316 | 2.26 | 5.3 | about 35 % |

The device loading is 85 to 90 % of the time, and the iterations are close to
the two that every point needs, so only fewer points would cut the CPU.

## 2. Why the points stay

- The 8 ns cycle is the reference period at which the MMD drives the DTC in the
  loop, and the line has memory (see the notes on the DTC's charge injection and
  its start-up state), so a shorter cycle would judge another line.
- The 10 ps step sets the edge resolution (see the note on the DTC bench's
  time step). With a 40 ps maximum step and trtol=1, ngspice shortened the step
  on the input edges but kept 9 to 15 ps on the DTC's output edge (hand run of
  the first 40 ns at tt), so a coarse step between the edges would need its own
  check of every code's delay against the 10 ps run, which was not made.

## 3. Runs at tt

Both runs are signoff sim of the dtc bench at tt on the schematic blocks with
the extracted drawn divider, one after
the other on a shared machine. The old tree ran in a worktree of the parent
commit (/tmp/dtc-before), the new in this worktree (build/signoff/synth.sim.dtc).
Both wrote byte-identical dtc.sp and bb_trim.sp decks, and every printed line
(the 128 rows of the code table, the monotonic line and the nine figures) is
identical. The CPU differs only by the load of the machine.

| Figure | Old | New |
|---|---|---|
| span_ps | 1035.28 | 1035.28 |
| dtc_inl_ps | 0.9923 | 0.9923 |
| dtc_insertion_ps | 1513.73 | 1513.73 |
| trim_span_ps | 130.99 | 130.99 |
| ngspice CPU, s | 384.9 | 319.2 |
| Wall time, s | 385.1 | 220.4 |

Slow and fast were not run.
