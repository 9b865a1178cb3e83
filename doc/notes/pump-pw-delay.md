# PW_DET: window delay and power-up state

Two dlygate4sd3_1 in each window gave a flag threshold between 825 and 850 ps at tt, far
above 0.5 ns. One dlygate4sd3_1 followed by a buf_1 gives 530 to 555 ps, which keeps about
90 ps of margin over the 450 ps reset overlap of the PFD.

The NOR latch powers up in either state. The first bench run read a set flag on its first
test pulse (350 ps) because no clear had been given. Every bench now asserts `clear` for the
first 0.5 ns, and the sequencer must clear PW_DET before it relies on `wide`.
