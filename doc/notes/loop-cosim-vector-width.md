# Loop: d_cosim hung on a 34-bit output vector

The first wrapper of the whole logic returned 34 bits: the clk_fb outputs, the
sequencer's analog controls, align, the LMS and servo enables and the state.
ngspice with d_cosim and Icarus then made no progress at all. A deck of the
wrapper alone with ideal 125 MHz clocks did not finish 1 ns of transient in
60 s of CPU, and the behavioural loop spent 11 minutes of CPU without reaching
its 80 ns probe. The same wrapper with its vector cut to 32 bits ran 200 ns in
0.6 s of CPU. Both runs were hand decks at tt with the logic alone, so no
circuit view is involved.

Fix: every d_cosim vector is kept to 32 bits or fewer, and the bridge builder
in cosim.py refuses a longer one. align, which no block of synth_core takes,
and the servo enable, whose effect shows in the trim code, were left out of
the vector.
