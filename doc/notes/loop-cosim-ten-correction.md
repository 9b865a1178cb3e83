# Loop: ten transistor cycles with the whole logic judged one cycle wrong

The ten-cycle whole transistor run at tt (schematic, record preset of band 5,
0.6331 V, gain 60.44 codes) with the whole logic started at CALIBRATE released
the pump at 127.13 ns. Every MMD count was exact, the worst error was 85.2 ps
and the supply gave 22.48 mW in 1734 s of CPU, but the correction check failed.
Cycle 3 erred by -5.6 ps, just past the 5 ps floor, while the filter gained
+1.24 fC. Cycles 0 to 2 (35.7, 20.4 and 3.4 ps with 6.54, 4.57 and 2.44 fC)
put the filter's charge at zero error near +1.8 fC, the pump's static offset
at this vtune. While frozen the error fell by about 20 ps a cycle (+92, +68
and +52 ps at 111, 119 and 127 ns), which is the whole deck's oscillator
running off the vco bench's fit, so the zero crossing fell inside the ten
cycles. The run without the logic had the same crossing at -0.9 ps, inside
the floor.

Fix: none in the logic, which released the pump as planned. The ten cycles
need the whole deck's own lock point, so that they start at +100 ps without
the drift.
