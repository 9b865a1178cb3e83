# Gate bench: cost of the runt sweep

## 1. Runs of the bench

The gate bench (`python3 benches/measure.py lanes`) now runs the seven
ngspice decks below, three at a time (lanes.WORKERS, or LANES_WORKERS for a
hand run). The runt sweep is split in three parts, each with its own deck,
and the steady run at 2.05 GHz is the first 20 ns of the sweep's first part.

| Deck | Contents | Simulated time |
|---|---|---|
| runts_0 | Enable on, steady window at 2.05 GHz (12 to 20 ns), closing at 20 ns, then 22 openings and 22 closings | 109 ns |
| runts_1, runts_2 | Gate closed for 12 ns, then 21 openings and 21 closings each | 96 ns |
| lane_1950, lane_2000 | Enable on, steady window from 12 to 20 ns | 20 ns |
| ref_rx | REF_RX ramp and 125 MHz pulses | 434 ns |
| bias | BIAS start-up | 4.1 us |

Every part keeps the phase of its edges to the tank, so the three parts
together place the enable at the same 64 offsets each way as one long run.
The bench measures those offsets from the divider's I output and fails when
two neighbouring openings or closings lie more than 1.5 offset steps apart
(offset_gap_pct, 1.5625 % of a period when every step is equal).

## 2. Hold between enable edges

The enable moves every 4 output periods plus 1/128 of a period, where it
moved every 5. The latencies below set that figure. Each is counted from the
enable edge at the gate's input, in periods of 2.05 GHz.

| Latency, periods | fast, 64 offsets | slow, 4 offsets |
|---|---|---|
| Opening to the gate's first output edge | 1.50 to 2.48 | 1.68 to 2.43 |
| Opening to the first pin edge | 1.98 to 2.97 | 2.57 to 3.32 |
| Closing to the gate's last output edge | 0.88 to 1.87 | 0.80 to 1.55 |
| Closing to the last pin edge | 1.37 to 2.35 | 1.69 to 2.44 |

The fast column comes from the sweep itself (gate bench at fast, hold of 4
and of 5 periods gave the same figures). The slow column comes from a short
sweep with 4 offsets each way, hold of 5 periods (schematic, extracted
divider), so its largest figures may be up to 1/8 of a period short. With a
hold of 4 periods every pin is at rest for at least 0.4 period more than the
full period that the rest check asks before each opening, and every opening
reaches every pin at least half a period before the next closing.

Both conditions are now checked at every edge of every corner. rest_errors
counts lanes not at their closed level in the period before an opening, and
late_openings counts lanes that have not toggled between an opening and the
next closing. Where either is above zero, or the offsets leave a gap, the
sweep has judged overlapping edges, which can hide a runt. The bench then
fails after printing its figures if it counted no runt, and otherwise prints
the reason and leaves the count to fail its own row. A hold of 3 periods
would leave the last pin edge of a closing inside the rest check's period at
fast and slow.

## 3. CPU and wall time

The figures below are simulator CPU of one run at fast, from the bench's own
`# cpu` lines or the times of its deck files, with the parts run one after
another (LANES_WORKERS=1). Both runs were made on the shared machine while
other sessions kept it busy, where every deck costs about 2.6 times the CPU
that the same deck took on a quiet machine (1630 s against about 620 s for
the whole bench).

| Deck | Before, s | After, s |
|---|---|---|
| lane_1950 | 72 | 81 |
| lane_2000 | 73 | 84 |
| lane_2050 | 67 | part of runts_0 |
| runt sweep | 1388 | 1180 (410 + 385 + 385) |
| ref_rx | 38 | 35 |
| bias | 4 | 3 |
| Whole bench | 1630 | 1382 |

The cuts saved the amounts below, in simulated time of the 2.05 GHz deck at
about 4.2 s of CPU per ns on the busy machine.

| Cut | Simulated time | CPU at fast, s |
|---|---|---|
| Steady window at 2.05 GHz taken from the sweep | 20 ns, less 10 ns added to the sweep | about 40 |
| Hold of 4 periods instead of 5 | 62 ns | about 260 |
| Sweep in three parts | 24 ns added (two more rests of 12 ns) | about 100 added |

With three workers the bench's wall time is set by its longest worker:
runts_1 and lane_1950 (466 s), runts_2 and lane_2000 (469 s), or runts_0,
ref_rx and bias (447 s). That is 469 s on the busy machine against 1641 s for
the serial bench before, an estimate from the serial run because this run was
held to one core. Scaled to the quiet machine's 620 s it is about 180 s.

## 4. Cuts that were not taken

| Attempt | Result | Why not taken |
|---|---|---|
| Step cap of a fiftieth of a period instead of a hundredth (2.05 GHz steady deck, fast) | 70.0 s against 67 s, with every pin edge within 1.1 ps | 2224 points instead of 4108, but 4.1 iterations a point instead of 3.5 and 10 % of the points rejected, so no CPU was saved |
| abstol 1e-10 and vntol 1e-5 (first 4 ns, fast) | 4 % fewer iterations | too small to be worth its own proof on the edges |
| A steady window from 8 ns instead of 12 ns | C2C_FB and dummy duty cycles differ by up to 0.33 % | the duty_pct figure would change (see below) |
| One steady deck stepping through 1.95, 2.0 and 2.05 GHz | not run | each step would restart the same slow transient |

The C2C_FB buffer and its dummy have not settled by 12 ns. Their duty cycles
in 2 ns windows of the 2.05 GHz steady deck at fast are listed below, and
they still move by 0.2 % between 16 and 20 ns. The lane pins stay within
0.1 % from 4 ns on. duty_pct is read from 12 to 20 ns, as before, and the
figure of the first sweep part equals that of the old steady deck (50.747 %
at fast), but it is a value on the way and not a settled one.

| Window, ns | C2C_FB, % | Dummy, % |
|---|---|---|
| 0 to 2 | 54.63 | 48.68 |
| 4 to 6 | 51.80 | 49.93 |
| 8 to 10 | 50.21 | 51.24 |
| 10 to 12 | 50.12 | 51.21 |
| 12 to 14 | 50.33 | 50.99 |
| 16 to 18 | 50.79 | 50.62 |
| 18 to 20 | 50.85 | 50.58 |

## 5. Figures before and after

At fast the runs before and after gave the same figures to the printed
digits (duty_pct 50.747 %, lane_duty_pct 49.855 %, edge 21.25 ps, fb_delay
152.35 ps, runt_pulses 0, missed_openings 0, rest_errors 0). The supply
powers moved by under 0.03 %, because they are now time averages over the
window where they were sample means; both agree while the step is fixed. The
narrowest pulse moved from 98.668 % to 98.669 % of a half period and the
lane delay from 238.23 to 238.16 ps, because the hold changed and the enable
edges are now written to nine digits where six left them up to 0.5 ps off
their planned times. gated_pulses fell from 313 to 249 with the shorter
hold.

## 6. Planted gate fault

The fault gate_clock_wrong_phase was applied to a copy of the tree and the
gate bench run there at tt (signoff sim, LANES_WORKERS=1, extracted divider,
every other block schematic). It counted 516 runt pulses, 258 of them
swallowed, with the narrowest pulse at 68.9 % of a half period and a lane
delay of 658 ps. With the clock on the wrong phase the enable also reaches the
pins later, and 9 lanes were not at rest before an opening. That run stopped
with an error, because the bench then failed every sweep that did not hold;
since then a count above zero is left to its row, and the same waveforms read
again by the present code give runt_pulses = 516 and exit 0.

The decks of that run took 362, 310 and 344 s (sweep parts), 72 and 84 s
(steady decks), 37 s (REF_RX) and 2 s (BIAS), 1211 s in all, on the busy
machine.

## 7. Slow corner with the hold of 4 periods

The gate bench at slow (signoff sim, LANES_WORKERS=1, extracted divider,
every other block schematic) counted no runt over the 64 offsets each way,
with rest_errors 0, late_openings 0, offset_gap_pct 1.571 % and the narrowest
pulse at 94.6 % of a half period, as the datasheet's slow column gives. Its
steady figures match the datasheet's slow column (C2C_FB duty cycle
50.21 %, worst lane 50.55 %, edge 39.2 ps). The run took 20 minutes of wall
time with its decks one at a time.
