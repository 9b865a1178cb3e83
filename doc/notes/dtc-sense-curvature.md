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

The sense inverters of all five stages were then raised from 1.5/3 um to 3/6 um, so that every
stage keeps the same delay-versus-load curve. The change was reverted after the loop bench failed
at slow with it (below), so the circuit keeps 1.5/3 um. The dtc bench gave the figures below (hand runs,
`signoff sim signoff/synth.toml dtc --corner C`, schematic).

| Figure | 1.5/3 um, tt | slow | fast | 3/6 um, tt | slow | fast |
|---|---|---|---|---|---|---|
| INL after a linear fit, ps (at most 0.9) | 0.99 | 1.27 | 0.52 | 0.50 | 1.09 | 0.39 |
| DNL, LSB | 0.074 | 0.072 | 0.084 | 0.045 | 0.082 | 0.061 |
| Span, ps (at least 600) | 1035 | 1727 | 648 | 1004 | 1682 | 630 |
| Insertion delay, ps | 1514 | 2243 | 1066 | 1643 | 2432 | 1163 |

INL halved at tt and fell by a quarter at fast, but at slow it is still 1.09 ps. There the step is
13.2 ps, so 0.9 ps is 0.068 of a step, against 0.114 at tt. The larger gate load took 3 % of the
span and added 100 to 190 ps of insertion delay, a constant delay in the feedback path that the loop
takes up in its lock phase. What is left at slow scales with the step, so the next step is a
unit delay that tracks the process, with the same span at every corner.

In the clean-clone run of .ci/run on commit 32d61de, which held the 3/6 um sense inverters, the dtc
bench gave the same figures as the hand runs, but the loop bench's settling run at slow did not
lock. It started about 600 ps from lock instead of about 100 ps, and after 1.1 us its error was
still swinging (8.6, -36.4, -62.5 and -100.2 ps over the last four read cycles, -2042 ppm of
frequency error, settle_locked = 0). The settling runs at tt and fast locked (13.5 and 12.0 ps).
The extra 500 ps of start error is close to one MMD input period at slow (about 490 ps), so one
clk_fb edge was probably taken a period off between the probe and the release, for example by a code
change that now lands outside the DTC's code window with 190 ps more insertion (note on the DTC's
code window). The cause was not found. The run was stopped there, and the model bench's figures on
the new DTC were not read. The change goes back in only with that cause found and the loop locked at
every corner.
