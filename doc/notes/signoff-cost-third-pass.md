# Sign-off cost: third round

## 1. Design

After the second round the loop bench set the length of a sign-off run. It
started about 17 to 21 minutes into the synthesizer's run, once the vco,
divider, iq, pump, dtc and gate runs ahead of it in the order of the locked
rows had ended, and its whole transistor deck then ran for about an hour.
The faults followed every bench and reran the pump, gate and vco benches at
every corner. This round cuts the loop deck's own cost and moves every
fault but the logic one onto a short bench of its own.

## 2. Cuts

Each saving below was measured on this machine, at the corners and in the
runs that the note of each row names. The CI column is the clean-clone run of
commit e202a5a (schematic blocks, drawn divider extracted).

| Cut | Saving | CI run of e202a5a |
|---|---|---|
| Loop decks with XSPICE devices at trtol 7 instead of ngspice's 1 (note on the loop decks' truncation tolerance) | whole deck 83766 to 49010 time points at tt, bench 3779 to 2099 s of CPU | loop 1759 / 2110 / 1858 s of CPU, 1238 / 1566 / 1330 s of wall |
| Fault pump_latch_no_hold on a PW_DET bench of its own (note on the PW_DET bench) | 654 to 1035 s of CPU a corner to 5 to 8 s | 5 / 8 / 5 s |
| Fault vco_band_bit_order on a band-order bench (note on the band-order bench) | 714 to 834 s a corner to 97 to 114 s, plus 106 to 111 s a corner for the clean runs | 97 / 114 / 113 s |
| Fault gate_clock_wrong_phase on a short enable sweep (note on the gate opening bench) | about 1100 to 1200 s a corner to 74 to 90 s, plus 71 to 78 s a corner for the clean runs | 74 / 74 / 90 s |
| Flow on four threads (note on the flow's run time, section 5) | 838 to 419 to 481 s of wall at load 4 to 8, same layout | 1867 s of wall, no gain on the full machine |
| Model bench on four threads | 471 s of wall at tt on a quiet machine | 1892 to 1924 s of wall |

The three short benches carry the project rows gate_opening, band_order and
wide_flag_held, and the gate, vco and pump benches still run in full with
their own rows. The pump bench lost only PW_DET's pulse tests, which moved
to the PW_DET bench.

## 3. The run of e202a5a

.ci/run on a clean clone of commit e202a5a, with nothing else running,
took 60.2 minutes and ended in SIGNOFF PASS for the divider's configuration
and SIGNOFF OPEN for the synthesizer's, with 4 of 4 faults caught in 214 s.
The phases are listed below.

| Phase | Start, min | Length, min |
|---|---|---|
| Unit tests, logic, model checks, GDS | 0 | 0.6 |
| Divider configuration | 0.6 | 3.8 |
| Synthesizer benches | 4.5 | 52.1 |
| Faults | 56.6 | 3.6 |

Its benches and faults used 25229 s of CPU against 40726 s in the run of
4cf5fb0 (112 minutes). For comparison, CI's own run of commit 5df4a83 took
5171 s in all.

The loop bench started 17.0 minutes into the synthesizer's run and its
slowest corner ended 26.1 minutes later. The model bench, the flow and the mmd bench ran beside it
at the lower priority and ended 48 to 52 minutes into the synthesizer's run,
so they, not the loop, now set its length. From the loop's start to the last
bench's end the benches that ran asked for about 15500 s of CPU (doc/runs/cpu.txt), about what
the eight cores give in those 33 minutes, so the machine was full and the
priority only decided which bench waited. The model bench thereby reached
0.53 of its time-out at every corner, the gate bench 0.54 at fast (it started
as the loop did) and the mmd bench 0.44 at tt.

## 4. What is left

The aim was missed by 11 s, and the share of the time-out by three benches.
A priority cannot mend either, because the machine is full from the loop's
start to the end. What remains is CPU in that part of the run: the model
bench (5982 s at three corners), the loop (5727 s), the flow (1870 s) and the
mmd bench (1256 s). The model bench measures the VCO, pump, DTC, divider and
BB_TRIM again at every corner, because benches share no results, and the
search for exact cuts found none (note on the search for model bench cuts).
