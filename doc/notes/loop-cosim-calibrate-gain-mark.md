# Loop: a start at CALIBRATE locks two windows late

In the behavioural loop at tt (model, whole logic) the writes were made as a
user makes them: BAND on clk_ref edge 3 after rst_n rises, DTC_GAIN on edge 4,
FRACTION on edge 5, LMS_STEP on edge 6 and CONTROL = 0x0005 on edge 7. The
sequencer entered CALIBRATE at 86.5 ns and released the pump at 94.5 ns, but
reached LOCKED only at 4198 ns, at the end of the fourth 128-cycle window. The
gate opened and the lock flag rose at 4214 ns.

The first two windows were good in every flag but the gain check. Their
reference gain (gain_mark_before) was 966, the reset value of DTC_GAIN, while
the held gain was 1013 and 1011. The window restart at the entry to CALIBRATE
takes gain_held before the written gain has crossed into the clk_fb domain,
been loaded by the LMS and come back through the two synchroniser flops, which
takes six clk_ref edges after the write. Both windows therefore saw a move of
45 sixteenths against a limit of 8.

With the CONTROL write moved to edge 11, seven edges after DTC_GAIN, the same
run reached LOCKED at 2182 ns and opened the gate at 2198 ns, two windows
after the entry.

Fix: the decks write CONTROL on clk_ref edge 11 or later, because the probe
must follow the fraction's settling (note "Loop: probe came before the fraction
had settled"). The behavioural loop at tt with that order reached LOCKED at
2182 ns and opened the gate at 2198 ns. The logic itself now holds the gain
marks until the written gain has come back from the clk_fb domain, so a
CONTROL write next to the DTC_GAIN write no longer costs two windows (note
"Logic: a start at CALIBRATE measured the gain from the old preset").
