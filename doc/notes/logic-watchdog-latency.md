# Logic: reference watchdog too slow, then tripped by two edges in a period

The watchdog sampled a clk_ref toggle through two clk_fb flops and set
ref_lost 3 to 4 clk_fb periods after the first missing reference edge. The
model's second invariant wants the pump frozen within 2.5 periods, and in
ACQUIRE and CALIBRATE only the watchdog can freeze it. The logic bench
measured the freeze 33.0 ns after the first missing edge in loss_acquire and
loss_calibrate, with one invariant failure in each.

A first fix sampled the toggle on the falling clk_fb edge. In the model
clk_fb is high for only about 0.7 ns, so that edge fell within a nanosecond of
the reference edge. A one-bit toggle also reads two reference edges in one
period as none, and a period with none followed by one with two gave two
empty periods with the reference present. ref_lost rose 0.45 us into ACQUIRE
at F = 16384 and sent the sequencer to HOLD.

Fix: the reference edges are counted in two Gray bits, so two edges read as
two. Each period is judged from the count sampled at its closing rising edge,
and the second empty period of a pair is judged from the unsynchronised count
at that edge. That count cannot move near the edge unless the period before
held an edge, because two empty periods in a row need clk_fb at twice the
reference rate, so the flag's input is steady whenever the count may move.

Figures: tb_watchdog trips 1.75, 1.01, 1.99 and 1.49 periods after the first
missing edge with the reference 2.0, 7.9, 0.1 and 4.1 ns after clk_fb (each
within 0.01 period of 2 - phase / T), and never with the reference 1.5 %
slower or faster than clk_fb over 3000 periods. In the logic bench (model,
typical defaults) the freeze comes 8.3 ns after the first missing edge in
loss_acquire and 16.6 ns in loss_calibrate, with no invariant failure in
either and no HOLD before the loss.
