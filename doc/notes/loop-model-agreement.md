# Loop: model and transistors disagree after the start

The loop bench now runs the real-number model (settle_tb) from the settling
run's start: the same band, vtune preset, DTC gain, trim and 100 ps lead, with
this run's VCO fit and the DTC step behind the gain preset. Every other model
parameter keeps its typical-corner default. model_error_pct is the worst
cycle-by-cycle difference of phase error from the release on, as a share of
the 100 ps start, against the settling run and against the ten transistor
cycles, whichever is worse. The locked row allows 20 %.

The table below lists the first runs (loop bench, schematic, with the pump,
PFD and PW_DET as reworked after the dummy follower).

| Corner | Against settle | Worst cycle | Against loop_ten | Worst cycle |
|---|---|---|---|---|
| tt | 24.7 % | 5: model 59.7 ps, settle 84.4 ps | 123.1 % | 9: model 37.3 ps, ten -85.8 ps |
| slow | 38.3 % | 9: model 41.5 ps, settle 3.2 ps | 200.0 % | 9: model 41.5 ps, ten 230.2 ps |
| fast | 19.9 % | | 255.2 % | 9: ten -223.7 ps |

The ten-cycle comparison fails first, and the cause is the start of the whole
transistor deck, not the model. While the pump is frozen, vtune in that deck
sits 9 mV (tt) and 10 to 20 mV (slow) above its preset, and clk_fb walks
-7 ps (tt) and +25 ps (slow) a cycle against the reference, so the whole
deck's oscillator runs about 0.1 % fast at tt and 0.3 % slow at slow against
the vco bench's fit at the same vtune. The ten cycles therefore begin at
+50 ps (tt), +174 ps (slow) and -6 ps (fast) instead of 100 ps and keep a
frequency error that neither the settling run nor the model has. At slow and
fast this alone takes the ten cycles to 240.7 ps and -223.7 ps, past their
200 ps bound.

Against the settling run the model pulls in faster at tt and slower at slow,
and ends 2.4 ps (tt) and 10.7 ps (slow) above it over the last 25 cycles. The
pump currents, reset overlap and filter are tt defaults at every corner, so
the next step is to give the model the pump bench's currents and overlap and
the filter's values at the bench's corner.
