# Sign-off cost: faults on short benches and the second round of cuts

## 1. Design

A clean-clone sign-off runs the divider's configuration and then the
synthesizer's. The synthesizer's benches run at every corner on the eight
cores, and the four planted faults follow once every bench has ended, each
rerunning its row's bench at every corner. The length of the run is set by
the loop bench, whose whole transistor deck cannot be split, and by the
order in which the runs start. In the clean-clone run of commit 4cf5fb0 the
loop bench started about 20 minutes into the synthesizer's run, after the
vco, divider, iq, pump, dtc and gate runs, although it is listed first in the
configuration, so the order of the benches in the configuration does not set
the order of the runs.

## 2. Cuts

The cuts below were taken. Each saving was measured at tt on this machine,
alone or with other benches running as stated in the note that each row
names. The CI column is the run of commit 4cf5fb0 (schematic blocks, drawn
divider extracted).

| Cut | Saving | CI run of 4cf5fb0 |
|---|---|---|
| Fault vco_band_bit_order judged on band_overlap (vco bench) instead of lock_time (model bench) | one model bench run (2277 to 2369 s of CPU) replaced by one vco bench run (714 to 834 s) at each corner | band_overlap_pct -179.83 % at tt in a hand run with the patch, fault caught |
| Flow: PLACE_DENSITY 0.50 and one site of detailed-placement padding (note on the flow's run time) | 2088 to 1558 s of CPU and 1140 to 848 s of wall, alone | 1644 s of CPU, 1528 s of wall |
| Pump: only the vectors that the bench reads are saved, release deck on a second worker (note on the pump and MMD benches) | 528.8 to 442.5 s of CPU and 529.7 to 295.3 s of wall, figures identical | 536 to 733 s of CPU |
| MMD: one probe deck a frequency, probe stopped one output cycle sooner, two workers | 396 to 270 s of wall, CPU unchanged within the load's spread, figures identical | 458 to 492 s of CPU |
| VCO: bands 0 to 3 and 4 to 7 as two decks on two workers, 1.75 ns windows (note on the VCO bench's cost) | 421 to 256 s of wall, CPU unchanged | 488 to 512 s of CPU |
| DTC: its two sweeps on two workers (note on the DTC bench's cost) | 385 to 220 s of wall, figures identical | 404 to 413 s of CPU |

Two cuts were measured and not taken. Presetting the whole loop deck from the
operating point of its analog part saved 5 % of the loop bench's CPU at tt
and changed the ten-cycle start (note on the loop's operating-point preset).
No exact cut of the model bench was found (note on the search for model bench
cuts).

## 3. The run of 4cf5fb0

.ci/run on a clean clone of commit 4cf5fb0, with nothing else running on the
machine, took 112 minutes. The divider's configuration ended in SIGNOFF PASS
after about 6 minutes. The synthesizer's benches took 86 minutes and used 33380 s of
CPU, and its faults 21 minutes and 7346 s without the gate fault's run at slow, which printed no CPU line. The loop bench took 3579 to 3871 s
of wall time, 0.66 to 0.72 of its time-out, and every other bench and fault
run stayed within 0.48 of its own. The loop's decks took 27 % more CPU than
the same deck at tt alone on the same day (3779 against 2974 s), because the
machine was full while they ran.

The run ended in SIGNOFF FAIL. The fault gate_clock_wrong_phase was not
judged caught, because at slow the patched gate leaves lanes toggling into
the next opening (94 lanes not at rest before an opening and 36 not open
before the next closing) while counting no runt, and the gate bench stopped
with an error there, so gate_runts had no value at slow. At tt and fast the
patched gate gave 516 runt pulses.

## 4. Changes after that run

The gate bench now prints sweep_errors, the lanes not at rest before an
opening and not open before the next closing plus one for a gap in the
enable offsets, and leaves out runt_pulses where a sweep that does not hold
counted none, so that gate_runts has no value there and fails. The project
row gate_sweep requires sweep_errors to be 0, and the gate fault is judged on
it. Every bench but the loop now runs at a niceness of 10, so that the loop's
deck keeps a core on a full machine. Neither change has been through a
clean-clone run of .ci/run. The gate bench was run with and without the
fault's patch at slow after the change (section 5).

## 5. Gate bench at slow after the change

Both runs are `signoff sim -j 1 signoff/synth.toml gate --corner slow` on the
tree after the change, schematic blocks with the drawn divider extracted, the
second on a copy with the fault's patch applied. They are listed below.

| Figure | Without the patch | With the patch |
|---|---|---|
| runt_pulses | 0 | not printed |
| rest_errors, late_openings | 0, 0 | 94, 36 |
| sweep_errors | 0 | 130 |
| gate_runts | met | not measured |
| gate_sweep | met | missed |
| CPU, wall, s | 1005, 348 | 1007, 343 |

Every figure of the run without the patch equals that of the gate bench at
slow in the run of 4cf5fb0. In that run the patched gate gave rest_errors 9 at
tt and 0 at fast, so gate_sweep goes from met to missed at tt and slow.

A faults-only sign-off (`signoff run signoff/synth.toml --only faults`) was
then started on a clean clone of commit 77dbc63. Its fault runs ended with
the figures below, all at niceness 10. Its reruns of the unpatched benches,
which it makes in the order of the rows, had reached the iq bench after 30
minutes and were stopped, so it gave no verdict.

| Fault | tt | slow | fast |
|---|---|---|---|
| gate_clock_wrong_phase, sweep_errors | 9 | 130 | 0 |
| gate_clock_wrong_phase, runt_pulses | 516 | not printed | 516 |
| vco_band_bit_order, band_overlap_pct | -178.4 | -218.3 | -136.4 |
| pump_latch_no_hold, wide_held | 0 | 0 | 0 |
| logic_lock_without_amp, logic bench failures | 1 | | |
