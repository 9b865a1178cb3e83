# Loop: behavioural loop lost one reference edge

The all-behavioural loop locked to within 5 ps by 500 ns and then saw an
8.3 ns DN pulse at 727 ns with ref_lost set: one reference edge never reached
the Verilog PFD. The same time recurred with 1 ps and 0.1 ps d_cosim delays
and moved only with the time step. A stand-alone deck with the same sources and
a counter lost no edge in 137 cycles, and the loop log shows no time reversal.
The cause was not found. That model keeps its DTC and PFD delays inside
Icarus, so Icarus holds events of its own while inputs arrive.

Fix: the settling run of the loop bench keeps only zero-delay logic in
Verilog and puts the DTC, PFD and pump on transistors. The behavioural loop
remains for quick checks of the logic (LOOP_MODE=behavioural) with this fault
noted.
