# Logic: CALIBRATE never finished with the offset servo at full count

The first cold starts around the IP model stayed in CALIBRATE until its
timeout. Every window saw the bang-bang flag at one value. The servo, which
moves BB_TRIM one code per 128 net decisions, walked from its preset of 64 by
one code a window (65 to 74 between 8.9 and 17.4 us at F = 0), while the
model's BB_FLOP, with its 112 ps setup offset, balanced only near code 110. At
1 ps a code and one code a microsecond the servo needed about 45 us, far
beyond the lock-time budget, and the LMS walked the DTC gain from 966 to 1221
in the same time on one-sided decisions.

Fix: with SERVO_FAST set, as in synth_logic, the servo steps on two net
decisions while the LMS is off, which is in ACQUIRE. It then moves at up to
one code every two cycles and reaches the flop's offset within ACQUIRE's
settling time. In CALIBRATE and LOCKED the servo is back at full count. A
balanced servo then holds each flag value for up to 128 cycles, so CALIBRATE
asks for both values over its two good windows together and not in each.
loop_cosim keeps SERVO_FAST at 0, so the loop decks see the servo unchanged.

Figures (model at its typical defaults, `benches/logic_bench.sh
+scenario=cold_zero`): the trim is 110 at the end of ACQUIRE, CALIBRATE takes
its two windows, and lock comes 11.23 us after the CONTROL write, against
none within 25 us before. tb_servo checks the fast steps (64 to 74 on 20
zeros and back on 21 ones).
