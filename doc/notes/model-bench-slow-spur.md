# Model bench: the LMS does not hold the DTC gain at F = 64 at slow

At slow the DTC spans only 36.8 codes of one MMD input period, so the LMS
works in coarse units of 1/16 code against a true gain of about 588
sixteenths. The worst line of the spur row at slow sat at the residue's own
frequency, 122.1 kHz at F = 64 or F = -64, on every tree measured. The
figures are listed below (model bench, slow, parameters measured on the
schematic, record of 16384 cycles after 20 us).

| Tree | Gain at the record, sixteenths | Line at F = 64 | Line at F = -64 |
|---|---|---|---|
| Earlier tree | 605 at F = 64 | -26.5 dBc | -46.1 dBc |
| Geared LMS, PFD on its own set-reset cell | 579 at F = 64, 574 at F = -64 | -41.0 dBc | -39.7 dBc |

Cause: the LMS leaves the true gain near an integer and has no restoring
force once it is a few percent away, which is the weakness of the filtered
sign at F = 64 already seen at tt (logic note on the LMS moving away at
F = 64). It is not the DTC table. With the table replaced by a straight line
through the same end points, the gain still ran from 588 to 605 by the
record and 610 at its end (spur_tb, F = 64, 4096 cycles, geared LMS, model,
slow parameters of the earlier tree). Where it ends depends on the first microseconds of the trim
servo, as the starts below show (same bench).

| Trim preset | Gain at the record | Gain at the end |
|---|---|---|
| 67 | 625 | 628 |
| 68 | 609 | 618 |
| 69 (balanced) | 605 | 609 |
| 70 | 583 | 585 |
| 71 | 568 | 578 |

The written step decides it. With LMS_STEP at 8 instead of its reset value
of 6 the gain stayed at 590 and the line fell to -53.2 dBc, and at 10 it
stayed at 588 (-48.1 dBc, the 244 kHz line, same bench). With the slow
parameters of the geared tree, step 8 held the gain between 581 and 586 and
gave -43.7 dBc at F = -64 and -45.8 dBc at F = 64, where step 6 gave the
bench's -39.7 and -41.0 dBc (spur_tb, 16384 cycles, model). The tt DTC table or
the tt trim line and offset in the slow parameters also kept it within 0.5 %.

Not fixed in the bench. The spur row at slow depends on the LMS's step and
gear rule, which are the logic's. The bench keeps the reset step, as a user
who writes nothing would.
