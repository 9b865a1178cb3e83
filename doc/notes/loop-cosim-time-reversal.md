# Loop: d_cosim time reversals in the settling deck

With a 20 ps maximum step the settling deck printed "time reversal in Icarus
Shim VPI" 8 times in 80 ns. ngspice rejected a time point after d_cosim had
already advanced Icarus, and Icarus cannot step back, so the input arrived
about one rejected step (about 10 ps) late. A 5 ps step removed them but cost
four times the CPU. The clk_fb periods of both runs agreed within a few ps.

Fix: the settling deck keeps the 20 ps step, every delay of the logic side
stays in ngspice (the Verilog dividers have none), and the bench prints the
count of reversals with its figures, so the lock verdict shows their effect.
