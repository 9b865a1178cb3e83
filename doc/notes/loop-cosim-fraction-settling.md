# Loop: probe came before the fraction had settled

The first settling run with the whole logic (tt, schematic DTC, PFD and pump,
fitted oscillator) started at -260.9 ps instead of the planned +100 ps. The
register writes ran from clk_ref edge 3 after rst_n rose at 30 ns, with
FRACTION on edge 5, so the modulator took F = 16384 only at about 78 ns. From
72 to 96 ns clk_fb still ran at N = 16, with periods of 7.878 ns, because the
DTC code follows the modulator two clk_fb edges later. The control script took
the clk_fb edge of 72.2 ns at its 80 ns probe as the phase of every later edge
and so placed the reference 122 ps per cycle wrong. The run still locked
(7.1 ps over its last 25 cycles, +5.6 ppm, 590 s of CPU), but from a start
three and a half times larger than the one the model is compared with.

Fix: the wrapper writes FRACTION first, on edge 3, and cosim.control_edge
refuses a probe earlier than 10 reference periods after rst_n rises. The
modulator takes the fraction within 5 periods of rst_n and the fractional
clk_fb grid starts three clk_fb edges later. The probe needs the clk_fb edge
before it on that grid, with one period to spare. The settling and
behavioural probes therefore move from 80 to 110 ns, and the tt and fast
transistor probes from 100 to 110 ns.

After the fix the settling run at tt started at +101.1 ps and locked, with
8.8 ps over its last 25 cycles, -0.2 ppm, 8 time reversals and 751 s of CPU.
The behavioural loop at tt (model) started at +105.5 ps.
