# DTC: bow from the sense inverter

The first cut carried d0 to d4 (31 units) on one stage that started from zero load, read by a
0.3/0.6 um sense inverter. The tt sweep gave 4.4 ps INL as a bow repeated in every 32-code segment.
Probing the stage showed the loaded node itself almost linear in the code (slightly convex), while
the sense inverter added a delay that grows sub-linearly with the input ramp time, because it must
charge its own load while its input is still slewing.

The sense inverter was raised to 1.5/3 um, which roughly halved the curvature. The two stages that
hold d0 to d3 and d4 were then given 6 always-on units and filled with always-off units to 32, so
they work in the middle of the same delay-versus-load curve as the 32-unit d5 and d6 stages. The bit
weights then agree to about 0.3 %. What is left is a bow of about 0.8 ps peak to peak inside every
16-code segment, from the curvature that remains in the d0 to d3 stage, and the INL at tt is 0.99 ps
against the 0.9 ps target (dtc bench, scrambled code order).
