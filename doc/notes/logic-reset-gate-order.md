# Logic: a reset in LOCKED moved the oscillator before the gate had closed

A reset in LOCKED cleared gate_en, en_vco and the band in the same instant.
The output gate closes through two flops on its own phase, so the lanes still
saw edges while the oscillator stopped and the band went to 3. The model
counted lane pulses of 155.9 ps and edges from a self-oscillating divider at
the reset that follows cold_zero (13.41 us into the run of all scenarios).
A CONTROL write with enable = 0 in LOCKED had the same race one cycle later.

Fix: en_vco, en_bias and the band take the reset synchronously and hold their
values for one more clk_ref cycle, and in every state change the band, preset
and align outputs leave one cycle after the gate. The three flops are unknown
until clk_ref runs, which is harmless because the gate and the pump's freeze
are safe without a clock.

Figures (model, typical defaults): reset_locked with its first lock at F = 0
gives no invariant failure. The reset test finds no unknown output in reset
or after it with the clocks running, and reset_locked finds the gate closed
and the pump frozen 0.1 ns after rst_n falls and both enables off 24 ns later.
