# Logic: the band search ended one band low at F = -26214

At slow and fast the cold start at F = -26214 spent 4.4 to 4.6 us on a band
step in ACQUIRE. At slow the search tried bands 4, 2 and 3 and ended on band
2, although band 3 at mid window lay within one count of the target. vtune
then railed above VT_WIN from 7.25 us until the band was stepped to 3 at
11.32 us, and CALIBRATE was entered at 13.78 us, against 9.38 us at
F = 26214. At fast the search ended on band 0 and stepped to band 1 at 11.57
us (coldstart_tb with a state probe, slow and fast, model with the
schematic-block parameters of the last model bench).

A window counts whole clk_fb edges, so a trial reads up to one count (31 MHz
at the VCO) away from its true rate. Where the target lies within a count
above a band's mid-window frequency, that band can read too fast and the
successive approximation settles one band lower, where vtune at slow cannot
reach the target. The sequencer then waits 512 railed cycles before it steps.

## Fix

The search ends on the highest band that was not too fast, and the band above
it was always one of the trials, as the bits are decided from the top down.
The sequencer keeps the smallest miss of the trials that read too fast, and
after the final count takes the band above when the final band misses the
target by more. Ties keep the final band. The reach checks at bands 7 and 0
are made first, as before.

tb_sequencer's case at F = -26214, whose band counts are set 1.5 counts apart,
now ends on band 2, which lies 0.2 counts from the target, instead of band 1
at 1.3 counts. The case at F = 26214 still ends on band 6 (0.2 counts below
the target) rather than band 7 (0.8 counts above).

## Results

With the fix and the LMS pull-in of the note on the LMS pull-in, the cold
start at F = -26214 locks 13.39 us after reset at slow, where it took 18.84
us, and 14.36 us at fast, where it took 18.99 us. No band step is made in any
of the nine cold starts of the model bench (coldstart_tb, tt, slow and fast,
model with the schematic-block parameters).

## Time at F = 0

The cold start at F = 0 now locks 11.31 us after reset at tt, where it took
13.36 us. The states take the times below (coldstart_tb with a state probe,
tt, model).

| State | Entered | Time in state |
|---|---|---|
| BIAS | 0.14 us | 2.05 us (256 cycles) |
| AMP_CHECK | 2.19 us | 0.58 us |
| BAND_SEARCH | 2.77 us | 4.16 us (four windows) |
| ACQUIRE | 6.93 us | 2.40 us |
| CALIBRATE | 9.33 us | 2.06 us (two windows) |
| LOCKED | 11.39 us | |

Every wait is the one the plan gives. The 2 us saved came from CALIBRATE,
which took 4.11 us before. At F = 0 the residue is still, so the LMS without
an update floor followed the flop alone and walked the gain from 966 to 905,
and the check that the gain is still held the lock back by two windows. With
the floor the gain is not updated at F = 0.
