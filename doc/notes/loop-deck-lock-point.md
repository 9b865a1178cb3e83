# Loop: preset taken from the whole deck's own oscillator

The loop bench used to preset vtune from the vco bench's fit of the band. The
whole transistor deck's oscillator runs away from that fit at the same vtune
(about 0.1 % fast at tt and 0.3 % slow at slow in the first runs), so the ten
transistor cycles began with a frequency error that neither the settling run
nor the model had, and strayed past their 200 ps bound at slow and fast.

Fix: before the settling run, the bench runs the whole deck with the pump frozen
at the fit's preset up to one reference period past the ten-cycle run's probe.
fVCO over the last three reference periods of that run gives the frequency error
at the fit's preset. The preset then moves along vtune by that error over the
fit's slope at the preset, and the fit moves with it, so the settling run's
oscillator, the ten transistor cycles and the model all start from the point
where the whole deck reaches 2 N f_ref.

The frozen run and its move at tt are given below (loop bench, tt, schematic).

| Corner | Fit's preset | fVCO there | Error | Deck preset |
|---|---|---|---|---|
| tt | 0.6331 V | 4.07244 GHz | +2446 ppm | 0.5941 V (-39.0 mV) |

With the moved preset the loop bench gave these results (schematic, settling
run and ten transistor cycles).

| Corner | locked | Ten-cycle max | Settle tail | model_error_pct | CPU |
|---|---|---|---|---|---|
| tt | 1 | 107.5 ps | 10.28 ps | 29.3 % | 2401 s |
| slow | 1 | 121.9 ps | 16.74 ps | 29.0 % | 2970 s |
| fast | 1 | 102.2 ps | 5.61 ps | 23.7 % | 2970 s |

At tt the ten cycles count every MMD cycle exactly and correct the right way in
every cycle, the settling run ends 2.9 ppm from N f_ref, and the loop draws
22.47 mW. model_error_pct is discussed in the note on measured pump charge in
the model.

The frozen run shows why the move is large at tt. The deck's vtune does not hold
its preset while the pump is frozen. The power-up lifts the vtune plate by
26 mV and a second step near 36 ns by another 17 mV, and each relaxes into the
integrating plate with the filter's 22 ns time constant. At the window
(84 to 108 ns) vtune averaged 0.6431 V against its 0.6331 V preset, and the
integrating plate had risen by 5.8 mV. The oscillator was also still settling
there: fVCO fell by 3.2 MHz from 86 to 108 ns, of which the vtune change
explains 0.7 MHz. The measured error therefore mixes the plate's offset, the
oscillator's start and the deck's own frequency offset, and the moved preset
holds only for a deck that starts the same way. In the ten-cycle run from the
moved preset, fVCO less the fit's slope times the vtune change stays within
0.5 MHz from 100 ns on, so that run's oscillator has settled by its probe.
