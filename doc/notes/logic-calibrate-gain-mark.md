# Logic: a start at CALIBRATE measured the gain from the old preset

A CONTROL write that started CALIBRATE within a few clk_ref edges of a
DTC_GAIN write locked one or two windows late. In the logic bench's new
gain_mark scenario (start at CALIBRATE at F = 0 from the band, trim and
vtune of a lock, DTC_GAIN at the DTC table's value of 982 sixteenths, 16 above
the reset value) the lock came 4.12 us
after the CONTROL write with CONTROL on the edge after DTC_GAIN, against
3.09 us with eight edges between them (bench_ip +scenario=gain_mark, model,
typical defaults). The behavioural loop had shown the same two windows with
4198 against 2182 ns (note "Loop: a start at CALIBRATE locks two windows
late").

The window restart at the entry to CALIBRATE set both gain marks from the held
gain sample. The written gain reaches that sample only after the sequencer has
copied it to gain_preset, the LMS has loaded it in clk_fb (or passed it
straight through after reset) and it has come back through two synchroniser
flops and the carry filter. From reset a CONTROL write up to three edges after
DTC_GAIN came too early, and a load that must first cross into a running
clk_fb takes longer. The marks therefore kept the old preset, and the first
windows saw a move of 16 sixteenths against a limit of 8.

A CALIBRATE start after a stop was always late, whatever the spacing of the
writes. The oscillator is off in IDLE, so clk_fb runs again only after the
start, and the LMS loads the new preset then, well after the restart.

## Fix

The LMS's synchronised load (the fb_domain output loading) is brought back
into clk_ref through two flops. While preset_load is high, while that
returned load is high and for four edges after both have fallen, the marks
follow the held sample and no window counts as still. The gain of a start
therefore reaches the marks before the first window is judged, however
late clk_fb starts.

The lock times of the start at CALIBRATE with the CONTROL write 1 to 9 edges
after DTC_GAIN are given below (bench_ip with a spacing sweep of the
gain_mark scenario, model, typical defaults).

| Edges from DTC_GAIN to CONTROL | Before | After |
|---|---|---|
| 1 to 3 | 4.117 us | 3.093 us |
| 4 to 9 | 3.093 us | 3.093 us |
| 1, 5 and 9, start after a stop from LOCKED with a gain 40 sixteenths higher | 4.117 us | 3.093 us |

gain_mark checks that the start with adjacent writes locks no more than
0.1 us after the one with spaced writes and keeps the written gain, and fails
on the logic before the fix. The logic bench gave 0 failures and 0 reset
unknown outputs after the fix (model, typical defaults). Yosys maps 15 cells
and 5 flip-flops more for the fix (5571 cells against 5556).

## Open

A start at CALIBRATE after a stop loads the new preset on the first clk_fb
edges after the oscillator restarts, and only because the first flop of the
clk_fb synchroniser of preset_load caught the load before clk_fb stopped. In
the run above preset_load rose one clk_ref cycle before en_vco fell, and the
LMS's load came high for one clk_fb cycle after the restart (bench_ip with a
probe, start after a stop, model, typical defaults). If clk_fb stops before
that flop samples preset_load, the LMS keeps the gain of the last lock and
the written DTC_GAIN is not used. Holding the oscillator on until the load
has come back, or loading the LMS while preset_load is high at the start,
would remove the dependence. Neither has been made.
