# Pump and MMD benches: CPU cuts

The pump bench now keeps only the vectors that it reads from its transient decks, and the MMD
bench runs one probe deck a frequency instead of one a run. Both run their decks on two workers.
Every figure that either bench prints is the same to the last printed digit, because neither cut
changes a deck's circuit, time step or time grid up to the points that are read. Neither bench
reaches half its CPU. The cuts that would have done so change the time step, and at tt they move
the figures by more than the decks' own accuracy, so they were not taken.

## 1. Runs

All runs are `signoff sim` at tt on the schematic blocks with the extracted drawn divider, one
bench at a time on a shared machine that other sessions kept busy. The table gives the CPU that
each bench reports for its simulators and its wall time.

| Bench | CPU before, s | CPU after, s | Wall before, s | Wall after, s |
|---|---|---|---|---|
| pump | 528.8 | 442.5 | 529.7 | 295.3 |
| mmd | 392.5 | 427.5 | 396.1 | 269.5 |

The MMD bench simulates about 6 % fewer input periods than before, yet it reported more CPU,
because two decks beside each other on the busy machine each ran slower. Its three main decks and
their waveforms were identical byte for byte before and after, so the change is in the machine
and not in the decks. The slow and fast corners were not run.

## 2. Pump bench

The release case (1.25 us of power-up, preset, a 1 us freeze and six cycles at a 20 ps maximum
step) took about 305 s of the 529 s, the VCO fit 90 s, the lock case 54 s, the three charge
sweeps 63 s and the DC sweeps 14 s (timestamps of the serial run before the cut).

Without a save list ngspice keeps every node of the deck at every time point, 466 MB for the
release case. The charge, lock and release decks now save only the vectors that their wrdata
lines write. Hand runs of the bench's own decks gave the following, with output files identical
byte for byte.

| Deck | Every vector, s | Saved vectors only, s |
|---|---|---|
| pump_charge_mid | 20.1 | 18.0 |
| pump_release | about 305 (in the bench) | 263.6 |

The release case needs only the zero-charge skew of the mid-rail charge sweep, so it starts after
that sweep and runs beside the VCO fit, the DC sweeps, the other two charge sweeps and the lock
case. The wall time is then about that of the charge sweep and the release case together.

With the planted fault on PW_DET's latch, which the row wide_flag_held catches, applied to a
copy of the cut tree, the pump bench still printed wide_held = 0 at tt, in 453.8 s of CPU and
271.9 s of wall time.

A 50 ps maximum step in the release case cut its CPU to 144 s, but release_step_mv went from
+0.422 to -0.220 mV while dummy_error_mv moved only from -13.285 to -13.225 mV. After the release
the net charge of each cycle comes from a 3 ps skew, and how the pump's edges fall on the time
grid sets it, so the step stays at 20 ps. vtune and the dummy do not move by more than 1 uV from 600 ns to the release, but the
1 us freeze is the row's own condition and was kept.

## 3. MMD bench

The probe deck of a run holds a steady 16 and depends only on the input frequency, so the
f2p05 and window runs, both at 2.05 GHz, now share the anchor of one probe. The probe also stops
one output cycle sooner, at (ANCHOR + 1) x 16 input periods plus 2 ns. At tt the anchor edge
comes at 27.4 input periods, with the steady edges from 11.4 periods on, and the deck before the
stop time is unchanged, so the anchor is the same. The probes took about 20 s each, and the
main runs 108, 126 and about 110 s.

A shorter step is the only large cut left, because the deck's 1850 input periods run at the
50 points a period of every deck that measures a frequency. The f2p05 run gave the following
at three steps.

| Points a period | CPU, s | clk_to_out max / min, ps | control delay, ns | power, mW |
|---|---|---|---|---|
| 25 | 83 | 98.562 / 98.049 | 1.5227 to 1.5552 | 0.20034 |
| 50 (bench) | 108 | 97.658 / 97.084 | 1.5245 to 1.5571 | 0.19986 |
| 100 | 193 | 97.490 / 96.893 | 1.5248 to 1.5574 | 0.19980 |

The 50-point deck is within about 0.2 ps of the 100-point deck, and 25 points move clk_to_out by
0.9 ps for a 23 % cut, because the clock's breakpoints set a good share of the points. The step
stays at 50 points a period. A save list saved less than 1 % on the MMD decks and was not added.
