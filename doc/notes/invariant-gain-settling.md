# Invariant: gate opened while the LMS gain was still pulling in

With DTC_GAIN written 10 % below the DTC table's value at F = -512, the
logic bench's gain_low scenario locked 11.22 us after the CONTROL write with
the gain at 895 against 982.1 sixteenths (8.9 % low). The model then counted
64 invariant 1 failures, the first at 12284.2 ns, every one a lane edge with
-51.1 ps at the PFD (model, typical defaults, bench_ip +scenario=gain_low).
At F = -512 the residue sweeps the DTC's range once every 128 reference
cycles, so the sawtooth error of a wrong gain peaks once a window and the
first lane edges after the gate opened were still clean. The windows of
CALIBRATE saw no wide pump pulse, because PW_DET trips only near 0.55 ns.

The gain moved 5 to 9 sixteenths a window while it pulled in from 10 % to
about 3 % and 3 to 5 once it was within 2 %, at LMS_STEP = 6 in gear 2
(bench_ip +scenario=gain_low +trace, the window lines). A
10 % error therefore cannot be told from a 3 % error by the gain's motion
alone, but a still gain is a settled one.

Fix: the phase of a CALIBRATE window counts as good only when the LMS gain
moved by no more than an eighth of the most it can move at the written step
over the last two windows (8 sixteenths at LMS_STEP = 6), the span starting
afresh at every window restart. The gain is taken into clk_ref through two
flops and accepted only within half that limit of the sample before. The
lock times of two full runs of the logic bench, before and after the fix,
are given below (model, typical defaults, bench_ip, all scenarios).

| Scenario | Lock before | Lock after | Gain at the gate's opening, after |
|---|---|---|---|
| cold_zero, cold_high | 11.23 us | 13.28 us | |
| cold_low | 11.23 us | 14.30 us | |
| start_acquire, start_calibrate | 4.41 us, 3.06 us | 6.46 us, 5.10 us | |
| gain_high | 11.23 us | 24.54 us | +0.80 % |
| gain_low | 11.22 us | 22.48 us | -1.43 % |

gain_low counted no invariant failure after the fix, and the gain scenarios
now check that the gate opens with the gain within 4 % of the table's value.
That check fails on the logic before the fix (gain 895, -8.87 %).

The cost is lock time whenever the preset is some percent off. The reset
value of DTC_GAIN is 1.6 % below the table's value at F = 0 and 4 % below at
F = -26214. With a 10 % error the LMS pulls in at about 7 sixteenths a window
in gear 2 and reaches a coarser gear only after two blocks, so gain_high
locks within 0.5 us of the bench's 25 us and past the 20 us of the
specification. The check scales with LMS_STEP but not with the gear, and
above LMS_STEP = 8 the limit falls under one sixteenth, so it no longer sees
a gain pulling in.
