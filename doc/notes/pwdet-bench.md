# PW_DET bench

PW_DET's own pulse tests, the pulse-width sweep that gives pw_flag_ps and the hold test that
gives wide_held, now run in the pwdet bench instead of the pump bench's lock deck. The row
wide_flag_held reads pwdet.wide_held, so the planted fault pump_latch_no_hold is judged in about
7 s of CPU a corner instead of 650 to 1035 s. Both figures are the same as before to the printed
digit at tt, slow and fast. The pump bench no longer prints them, and its other figures move only
by the time-step error of its lock deck. Every figure here is from the schematic, because PW_DET,
the pump and their drivers are not drawn.

## 1. Bench

The deck contains the instance of the lock deck (xpwt) and nothing else, with the same stimulus,
drivers and load, which are listed below. PW_DET's supplies in the lock deck were ideal sources
and its nodes were shared with no other block, so moving it changes only the time grid that the
simulator chooses for each deck.

| Item | Setting |
|---|---|
| Supply | vdb at the corner's vdd, ground at 0 |
| UP input | two kit inverters (inv_1, inv_2) on vdb from an ideal step |
| DN input | grounded |
| Clear | two kit inverters on vdb, released 1.5 ns before the first pulse |
| Flag load | 4 fF |
| Sweep | 27 UP pulses of 50 to 700 ps in 25 ps steps, one each 5 ns, each cleared 3.2 ns after its start for 0.8 ns |
| Hold test | one 2 ns UP pulse, cleared 12 ns after its start for 1 ns |
| Transient | trap, 20 ps maximum step, 153 ns |

The bench imports flag_threshold and pulse_widths from the pump bench and applies the same
checks: every clear must reset the flag, the sweep must bracket the threshold, and the flag must
stay high from 0.2 ns after the hold pulse to its clear and be low 2 ns after the clear. The
lock deck keeps the loop, the reference loss and its tail, and now stops at 140 ns, the end of
that tail, instead of at the end of the hold test.

## 2. PW_DET figures

The table below compares the pwdet bench (`signoff sim -j 1 signoff/synth.toml pwdet --corner
X`) with the pump bench's figures from the clean-clone sign-off run of commit 4cf5fb0, whose pump
bench is that of main. The fault rows are runs on a copy of the tree with the planted fault's
patch applied, against the pump bench in the faults-only run of the same sign-off.

| Case | Corner | pw_flag_ps before | pw_flag_ps after | wide_held before | wide_held after |
|---|---|---|---|---|---|
| clean | tt | 180.404 | 180.404 | 1 | 1 |
| clean | slow | 281.721 | 281.721 | 1 | 1 |
| clean | fast | 128.741 | 128.741 | 1 | 1 |
| fault | tt | 180.401 | 180.401 | 0 | 0 |
| fault | slow | 281.713 | 281.713 | 0 | 0 |
| fault | fast | 128.740 | 128.740 | 0 | 0 |

## 3. Pump bench figures at tt

The pump bench's figures at tt before (clean-clone sign-off run of 4cf5fb0) and after the move
(`signoff sim` in this branch) are listed below. The charge, DC and release decks are unchanged,
and their figures are identical to the printed digit. The figures of the lock deck moved.

| Figure | Before | After |
|---|---|---|
| overlap_ps | 338.346 | 338.346 |
| up_ua / dn_ua | 164.471 / 163.508 | 164.471 / 163.508 |
| mismatch_pct | 3.05427 | 3.05427 |
| static_offset_ps / worst | 3.20327 / 9.80805 | 3.20327 / 9.80805 |
| lock_wide | 0 | 0 |
| vt_low_v / vt_low_rising_v | 0.3445 / 0.3555 | 0.3445 / 0.3555 |
| vt_high_v / vt_high_falling_v | 0.851424 / 0.838501 | 0.851424 / 0.838501 |
| ripple_mv | 0.399318 | 0.398893 |
| lock_drift_mv | 0.215366 | 0.193256 |
| ref_spur_dbc | -74.5751 | -74.5843 |
| loss_vtune_mv | 11.8045 | 11.8173 |
| loss_freeze_ps | 222.486 | 222.801 |
| preset_v | 0.599999 | 0.599999 |
| release_step_mv | 0.421944 | 0.421944 |
| dummy_error_mv | -13.2851 | -13.2851 |
| power_uw | 774.655 | 774.657 |

To find the lock deck's own accuracy, both lock decks at tt were rerun by hand with their
maximum step at 20, 10 and 5 ps, and the bench's own analysis was applied to each waveform. At
20 ps the hand runs reproduce the bench figures exactly. The results are listed below.

| Figure | 20 ps before / after | 10 ps before / after | 5 ps before / after |
|---|---|---|---|
| ripple_mv | 0.399318 / 0.398893 | 0.397349 / 0.397094 | 0.397481 / 0.397472 |
| lock_drift_mv | 0.215366 / 0.193256 | 0.173240 / 0.167563 | 0.175199 / 0.175168 |
| loss_vtune_mv | 11.8045 / 11.8173 | 11.7672 / 11.7666 | 11.7553 / 11.7548 |
| loss_freeze_ps | 222.486 / 222.801 | 221.560 / 221.482 | 221.252 / 221.282 |
| power_uw | 774.655 / 774.657 | 774.552 / 774.552 | 774.517 / 774.518 |
| CPU, s | 47.9 / 30.8 | 78.6 / 65.4 | 133.2 / 98.8 |

At 5 ps the two decks agree to 0.03 ps and 0.5 uV, so the move does not change the circuit's
answer. At the bench's 20 ps the two decks differ by less than the deck before the move differs
from its own 5 ps run, for every figure (lock_drift_mv 0.022 against 0.040 mV, loss_freeze_ps
0.32 against 1.23 ps, loss_vtune_mv 0.013 against 0.049 mV, ripple_mv 0.0004 against 0.0018 mV).
The deck after the move is as far from its 5 ps run as the one before (lock_drift_mv 0.018 mV,
loss_freeze_ps 1.52 ps). The spur follows the ripple and moved by 0.009 dB. The step stays at
20 ps as before. lock_drift_mv is the least accurate figure of the deck at that step, and no row
reads it.

## 4. CPU

The CPU of every run is listed below. "Before" is the clean-clone sign-off run of 4cf5fb0 on
a shared machine, and "after" the runs of this branch, one bench at a time.

| Run | Before, s | After, s |
|---|---|---|
| pump bench, tt, whole | 549.0 | 474.7 |
| pump lock deck alone, tt, hand run | 47.9 | 30.8 |
| pwdet bench, clean, tt / slow / fast | none | 5.9 / 6.9 / 7.0 |
| fault pump_latch_no_hold, tt / slow / fast | 797.5 / 1034.9 / 654.2 (pump bench) | 6.1 / 6.5 / 7.1 (pwdet bench) |

The cut accounts for about 17 s of the pump bench's CPU at tt, the lock deck's own saving. The
rest of the 74 s difference in the whole bench comes from the load on the machine. A clean
sign-off then spends about 10 s less a corner on the two benches together. The fault run drops
from 2487 s of CPU to 20 s over the three corners, and its wall time from 823, 872 and 412 s to
about 7 s a corner.

## 5. Scope

The pump bench was rerun at tt only. Its slow and fast corners, the model bench, whose
transient runs call the same lock deck for loss_freeze_ps, and the crossings were not run after
the move. The run folders are build/runs (pump_tt_after, pwdet_CORNER_clean and
pwdet_CORNER_fault), and the hand runs of the lock deck are in /tmp/lockacc.
