# Model agreement after the VCO's tail filter

The VCO's tail mirror got a 200 kOhm, 10 pF low-pass on its gate and a
one-shot replica fast start (note on the VCO tail mirror's noise). With it the
loop bench's model_error_pct rose from 22.5, 33.5 and 20.3 % at tt, slow and
fast (clean-clone sign-off run of commit e202a5a) to 49.7, 41.3 and 20.7 %
(clean-clone sign-off run of commit 6adab49). The model still follows the
settling run within 7.1, 10.1 and 8.1 %, so the gap is to the ten
whole-transistor cycles.

## 1. What the run shows

The whole deck powers up for about 100 ns, freezes the pump, and is preset to
its own lock point before the ten cycles. The figures below are from the loop
bench's log at each corner in the 6adab49 run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Whole deck's VCO against the vco bench's fit at the fit's preset, ppm | +3086 | -468 | +285 |
| Deck preset against the fit's vtune, mV | -60.0 | +7.5 | -4.5 |
| fVCO in the frozen window, GHz | 4.07504 | 4.06060 | 4.06366 |
| fVCO from the probe to the release, GHz | 4.05739 | 4.06197 | 4.06085 |
| Ten cycles: first and largest error, ps | 129.8, 168.7 | 103.1, 104.0 | 110.1, 117.9 |

At tt the VCO falls by about 4300 ppm between the frozen window and the
release, and the phase error of the ten cycles grows from 130 to 169 ps while
vtune rises by 27 mV. The power run on the same deck (`make power`) draws
24.91, 25.09, 25.23 and 25.32 mW in four reference cycles from 92 to 124 ns,
with the VCO at 3.18 mW against 2.94 mW in the vco bench.

## 2. Cause, as far as it is known

The tail's gate node sits behind a 2 us time constant, and the fast start holds
it up for about 0.93 us after the enable. The deck's ten cycles run from about
130 to 212 ns, inside that window, so the tail's bias is still moving while the
model holds the VCO's tuning curve fixed. That is the likely cause. It has not
been confirmed by a run with the VCO's bias nodes preset.

## 3. Fix

The frozen preset must carry the VCO's internal bias nodes (the filtered tail
gate and the one-shot), so that the ten cycles start on a settled tail. This
goes with the model's start from the ten-cycle deck's own state. Until then
model_agreement stays in signoff/pending with these figures.
