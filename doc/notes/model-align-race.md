# Model: MMD align raced the reference edge that clears it

In the first cold starts of the model the MMD began its fresh count on the
same clk_ref edge that released align, not on the next one. The first clk_fb
edge came 7.944 ns after that edge (model, stand-in sequencer, typical
defaults). align comes from a flop on clk_ref, so both change in one time
step, and which of the two the MMD saw first depended on the order in which
Icarus evaluated the port connections. A change of the hierarchy could move
the first clk_fb edge by a whole reference period.

Fix: the MMD reads align through a copy delayed by 1 ps, the value just
before the edge, as the transistor MMD would see a flop output that changes a
clock-to-output delay after the edge. In the cold start with the real
sequencer at F = 16384, align fell on the reference edge at 7184.148 ns and
the first clk_fb edge followed 15.900 ns later, the next reference edge plus
7.900 ns (coldstart_tb, model, typical defaults).
