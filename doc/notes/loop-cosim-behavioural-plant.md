# Loop: behavioural plant moved into the event simulator

The behavioural loop did not lock before the whole logic was added: at tt it
ended with locked = 0 and phase errors of 134 ps at 735 ns, 552 ps at 815 ns
and 332 ps at 1135 ns, the lost reference edge of the note "Loop: behavioural
loop lost one reference edge". With the whole logic in the deck a lost edge
sets ref_lost and sends the sequencer to HOLD, so the plant had to be mended
before the deck could show the logic at work.

Fix: the DTC, PFD, bang-bang flop and PW_DET are XSPICE digital models in
benches/behavioural/plant.sp, and Icarus keeps only zero-delay Verilog (the
dividers and the logic). The DTC is a line of seven binary stages of 7.8 ps
times 2^k, each bypassed when its bit is low. Its code is latched 2 ns after
the MMD output falls, so a code change never cuts a pulse inside the line.

A second fault followed. The XSPICE flip-flops delayed their outputs by 1 ns,
because d_dff has rise_delay and fall_delay of its own besides clk_delay. UP
and DN were therefore 1.3 ns wide, PW_DET set wide at 96.8 ns, 2.3 ns after
the pump's release, and phase_ok failed in every window. Both delays are now 1
ps, and the pytest cases of the plant check the DTC delay at four codes, the
PFD widths with either clock leading and the wide flag on both sides of 0.5
ns.

The behavioural loop at tt (LOOP_MODE=behavioural, model) now locks with the
whole logic. With the probe at 110 ns and a run of 2.6 us after the latest
release it gave locked = 1, the gate and the lock flag at 2198 ns, 4 d_cosim
time reversals and 28 s of CPU, against 6.6 s for the former 1.1 us run.
