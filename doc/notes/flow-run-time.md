# Logic flow: run time of the OpenROAD flow

The flow bench took 3022 s of wall time and 3965 s of CPU in the clean-clone
run of commit 0bdda0f, two thirds of its time-out, while the rest of the
sign-off ran beside it. Routing takes most of it. Run alone on this machine,
the unchanged flow took 1140 s of wall time and 2088 s of CPU, of which the
global and detailed routing steps (5_1_grt and 5_2_route) took 1907 s.

## 1. Where the routing time goes

In every run the detailed router's first three passes cost about the same
whatever their violation count, because each of them reroutes every net. The
router's pin access ran three times, once for global routing, once for
detailed routing and once more after the antenna diodes were placed. The CPU
of each part in the unchanged flow is given below (run0).

| Part | CPU, s |
|---|---|
| Pin access, three times | 379 |
| Detailed routing, passes 0 to 2 | 1164 |
| Rest of detailed routing, with the pass after antenna repair | 259 |
| Global routing with its timing repair, without pin access | 104 |

Pin access solves the abutting cells of a row together, and in the unchanged
flow it formed 4705 such groups out of about 8500 cells. With one free site on
either side of every cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1), it formed
8387 groups, and the three runs of pin access took 76 s of CPU in place of
379 s.

## 2. Cuts

Placement density 0.50 in place of 0.60 (core utilisation still 45 %) was
tried first. It left the router's first pass at 2758 violations against 2675,
because those violations are local to the cells' pins on Metal2 and not caused
by congestion (global routing used 34 % of Metal2 and 27 % of Metal3, with no
overflow). Its CPU fell by 9 %, within the spread of a loaded machine. With
the padding added, the first pass fell to 2511 violations and the second and
third passes to 745 and 624. The padding at the old density 0.60 (run3) was
about as quick but missed setup at slow by 27 ps. The detailed placer probably
moved cells further to make room for the free sites in the denser rows, which
was not checked. Density 0.50 therefore stays with the padding.

The figures and costs of each run are given below. Every run is the flow
bench (`python3 benches/measure.py flow`) with NUM_CORES = 2 on a machine that
other benches shared. The load average during detailed routing was about 8 in
run0 and about 4 in run1 to run3, which flatters the later runs a little.

| Figure | run0 (as before) | run1 (density 0.50) | run2 (density 0.50, padding 1) | run3 (density 0.60, padding 1) |
|---|---|---|---|---|
| Setup slack, slow, ns | +0.4502 | +0.5144 | +0.5426 | -0.0273 |
| Setup slack, fast, ns | +2.7987 | +2.8936 | +2.9213 | +2.8202 |
| Hold slack, slow, ns | +0.2358 | +0.2385 | +0.2441 | +0.2400 |
| Hold slack, fast, ns | +0.0783 | +0.0980 | +0.0999 | +0.0900 |
| Routing violations | 0 | 0 | 0 | 0 |
| Cells (no fillers) | 8446 | 8494 | 8539 | 8489 |
| Area, um2 | 118923 | 119210 | 119560 | 119184 |
| Power at 125 MHz, slow, mW | 22.0 | 22.2 | 22.4 | 22.3 |
| Power at 125 MHz, fast, mW | 33.8 | 34.0 | 34.3 | 34.2 |
| Detailed-routing passes before antenna repair | 5 | 7 | 5 | 5 |
| Global routing, CPU s | 217 | 210 | 121 | 104 |
| Detailed routing, CPU s | 1689 | 1476 | 1239 | 1328 |
| Whole flow, CPU s | 2088 | 1897 | 1558 | 1629 |
| Whole flow, wall s | 1140 | 1096 | 848 | 891 |

The configuration of run2 is kept. It costs 530 s of CPU (25 %) less than the
unchanged flow and 292 s less wall time. Every slack gained, and the cost is
93 cells (0.5 % of the area) and 0.4 mW (2 %) of power at slow. Most of the
new cells are timing-repair buffers (961 against 883), and the clock tree
holds 306 cells against 292.

The clean-clone figures were taken with every core busy, at 1.9 times the CPU
and 2.65 times the wall time of run0. The share of the cut that carries over
is not known until the next clean-clone run. Scaled by the same factors, run2
would take about 2960 s of CPU and 2250 s of wall time there, which is still
above the 2000 s allowed.

## 3. Not cut

The first three detailed-routing passes (about 1000 s of CPU) follow the
router's own schedule, and no flow setting that shortens them was found.
The antenna repair after detailed routing placed one or two diodes in every
run and rerouted once (about 100 s). It stays, because skipping it could leave
an antenna violation that the flow would no longer report. The layer
adjustment of 0.3 and the tracks on the cell grid are kept as they were.

## 4. Runs

| Run | Folder | Configuration |
|---|---|---|
| run0 | /tmp/flow-cut/run0 | flow/ as committed before the cut |
| run1 | /tmp/flow-cut/run1 | PLACE_DENSITY 0.50 |
| run2 | /tmp/flow-cut/run2 | PLACE_DENSITY 0.50, CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 |
| run3 | /tmp/flow-cut/run3 | PLACE_DENSITY 0.60, CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1 |

## 5. Thread count

The flow hands NUM_CORES to every OpenROAD step as its thread count. With four
threads in place of two the layout is the same at every step. The synthesized
netlist, the database written by every step from floorplan to fill except
global routing, and the final DEF and netlist have the same SHA-1 in run4 (two
threads) and in run5 and run6 (four threads). The detailed router logged the
same violation count and wire length after every pass, and the parasitics file
differs only in its date line. The global routing database (5_1_grt) varies
from run to run in two versions, each of which appeared at both thread counts
and in the last clean-clone run, and both lead to the same routed database.
The router's result does not depend on the thread count in this flow, so the
flow script now defaults to four threads.

The figures and costs of each run are given below. Every run is the flow
bench (`python3 benches/measure.py flow`) on a machine that other benches
shared. The load is the one-minute load average, sampled every 20 s from the
end of global routing to the end of detailed routing. Whole-flow figures are
the bench's own, and step figures are from the step logs.

| Figure | run4 | run5 | run6 | run7 |
|---|---|---|---|---|
| NUM_CORES | 2 | 4 | 4 | 4 |
| Top routing layer | Metal5 | Metal5 | Metal5 | Metal4 |
| Setup slack, slow, ns | +0.5426 | +0.5426 | +0.5426 | +0.5237 |
| Setup slack, fast, ns | +2.9213 | +2.9213 | +2.9213 | +2.9288 |
| Hold slack, slow, ns | +0.2441 | +0.2441 | +0.2441 | +0.2482 |
| Hold slack, fast, ns | +0.0999 | +0.0999 | +0.0999 | +0.0989 |
| Routing violations | 0 | 0 | 0 | 0 |
| Cells (no fillers) | 8539 | 8539 | 8539 | 8522 |
| Area, um2 | 119560 | 119560 | 119560 | 119415 |
| Power at 125 MHz, slow, mW | 22.4 | 22.4 | 22.4 | 22.3 |
| Power at 125 MHz, fast, mW | 34.3 | 34.3 | 34.3 | 34.3 |
| Antenna diodes after detailed routing | 2 | 2 | 2 | 0 |
| Load during detailed routing | 4.4 to 7.4 | 6.1 to 7.9 | 3.8 to 4.9 | 5.6 to 8.9 |
| Global routing (5_1_grt), CPU s | 116 | 133 | 108 | 103 |
| Global routing (5_1_grt), wall s | 60 | 55 | 39 | 40 |
| Detailed routing (5_2_route), CPU s | 1215 | 1084 | 992 | 854 |
| Detailed routing, first router call, CPU s | 1009 | 923 | 829 | 821 |
| Detailed routing (5_2_route), wall s | 624 | 294 | 269 | 234 |
| Whole flow, CPU s | 1531 | 1404 | 1259 | 1133 |
| Whole flow, wall s | 838 | 481 | 419 | 400 |

Four threads cut the wall time of the flow from 838 s to 419 to 481 s, and
that of detailed routing from 624 s to 269 to 294 s. The CPU did not rise. It
fell by 8 to 18 %, which is within the spread of a shared machine, because the
two four-thread runs alone differ by 145 s. The clean-clone run gave the
router 1.22 cores out of two on a full machine, and the extra threads can only
take cores that are idle. How much of the cut carries over to the sign-off is
therefore not known until the next clean-clone run. The bench runs at nice 10,
so the extra threads give way to the loop bench.

Run7 tried Metal4 as the top routing layer, which shrinks the router's grid by
one of its four layers. Metal5 carried less than 1 % of the wire in the other
runs. The figures stayed met, but the router's first call took 821 s of CPU
against 829 s in run6, well within the 94 s between run5 and run6. The 5_2_route
step as a whole took 138 s less only because the layout of run7 happened to
need no antenna diode, so the router's pass after antenna repair did not run.
The cut is not taken, because it gives up a routing layer for no saving of its
own.

The runs are listed below.

| Run | Folder | Configuration |
|---|---|---|
| run4 | /tmp/flow-cores/run4 | flow/ as committed, NUM_CORES 2 |
| run5 | /tmp/flow-cores/run5 | NUM_CORES 4 |
| run6 | /tmp/flow-cores/run6 | NUM_CORES 4, repeat of run5 |
| run7 | /tmp/flow-cores/run7 | NUM_CORES 4, MAX_ROUTING_LAYER Metal4 |
