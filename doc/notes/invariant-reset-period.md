# Invariant: locked period changed by a reset before the last gated edges

In a full run of the logic bench at the typical defaults, eleven scenarios
counted exactly six invariant 1 failures each at their start, for example
cold_high at 22777.252 ns with a lane period of 512.81 ps against 500.00 ps.
Each followed a scenario that had locked at another fraction (cold_low at
F = -26214 before cold_high), and reset_locked counted the same six at its
reset in LOCKED (model, typical defaults, bench_ip, every scenario).

The reset closes the gate at once, and the lane's two gate flops still pass
the edges already in them. Those edges come from the oscillator locked at
the old fraction, which the check of invariant 1 does not forbid. The reset
also clears FRACTION in the clk_fb domain at once, and ip_model passed that
to the check as N = 16 before the last edges had left the gate, so they were
judged against the wrong locked period.

Fix (in the check): ip_model takes N from the fraction when the gate opens,
so that every gated edge is judged against the period of the lock that
opened the gate. The fraction changes only while the gate is closed. The
six failures at each start were gone in the next full run, and the other
failures were unchanged (see the invariant counts by scenario in the
logic bench's own log).
