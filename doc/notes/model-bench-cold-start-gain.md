# Model bench: cold starts at F = +-26214 end in FAULT at slow and fast

On the present tree the model bench's cold starts lock at tt in 11.3 to 14.4
us but never lock at F = -26214 and F = 26214 at slow and fast. The bench now
prints the run's 39.9 us after reset as lock_us when the flag never rises, so
the row fails with a figure. The cold starts at F = 0 lock after 13.4 us at
every corner (model bench, tt and fast, schematic blocks; coldstart_tb at slow
with the slow parameters, model). On an earlier tree the slow cold start at F
= -26214 locked after 24.98 us and then broke invariant 1 with 66 ps at the
PFD (model bench, slow).

Cause: the DTC gain starts at its reset preset of 966 sixteenths, the tt
value, while the DTC spans 36.8 codes of one MMD input period at slow and
98.0 at fast, so the true gain is about 588 and 1567. CALIBRATE runs out of
windows with the gain still on its way, or only just arrived, and the
sequencer enters FAULT. The
state trace is listed below (coldstart_tb with a state probe, model,
parameters from the model bench).

| Corner, F | CALIBRATE entered | FAULT entered | Gain at FAULT |
|---|---|---|---|
| slow, -26214 | 13.8 us | 30.2 us | 682 |
| slow, 26214 | 9.4 us | 25.8 us | 580 |
| fast, -26214 | 13.9 us | 30.3 us | 1477 |
| fast, 26214 | 9.3 us | 25.7 us | 1336 |

At F = 0 the residue is zero, so the gain is never tested and CALIBRATE
passes with the preset. The DTC's gain varies by a factor of 2.7 over the
corners, well beyond the 10 % preset error of design review DR-1, so either
the preset must follow the corner or CALIBRATE must allow the pull-in from
the reset value. Neither is the bench's to set, and no fix has been made.
