# PFD: own set-reset cell for a shorter reset overlap

With sg13g2_dfrbp_1 flops the reset overlap was 449 ps at tt and 635 ps at slow, and the
pump's UP/DN mismatch across it gave the slow settling run its -24 ps static offset. The
kit flop clears Q through its master latch, the slave gate and two inverters (242 ps at tt).
The PFD now uses its own edge-triggered cell (`pfd_ff`, in the same file as the PFD). It is
the six-gate positive-edge flop with D tied high, in which the clear reaches Q through two
gates. A cleared cell stays low while its clock is high and is armed again when the clock
falls.

Two faults were met on the way, both in the pump bench's charge sweep at tt (schematic).

| Step | Overlap tt / slow / fast | Offset at vdd/2, tt / slow / fast |
|---|---|---|
| kit flops, inv_1 pair in the reset | 449 / 635 / n.a. ps | about -1 ps at tt |
| own cell, two inv_1 pairs, upb and dnb from qb | 507 / 716 / 372 ps | -144 / -217 / -103 ps |
| own cell, no delay, upb and dnb from q | 446 / 625 / 335 ps | +5.5 / +0.8 / +14.4 ps |
| own cell, nand2_2 reset, upb and dnb from q | 339 / 472 / 254 ps | +2.0 / -1.5 / +10.6 ps |

The large offsets of the second row came from the cell's qb, which falls one gate after q
rises and rises one gate before q falls. The pump times DN from `dnb`, so the DN pulse was
170 ps shorter than the UP pulse. `upb` and `dnb` are now taken from q through one inv_2.

The reset gate drives six gate inputs in the two cells. A nand2_1 took 200 ps to pull that
node down, and a nand2_2 halved it. The reset is held low until q falls, which is longer than
the two gate delays the cells need to lock out, so no delay stage is needed.

The static offset at the other hold levels of the sweep is -3.4 ps at 0.45 V and +8.7 ps at
0.75 V (tt), -6.9 and +3.7 ps at slow, and +3.3 and +18.0 ps at fast (0.45 V and vdd - 0.45 V).

The PFD and pump stay linear well past the sweep's 20 ps. With the charge sweep widened to
150 ps each way and `wide` kept off the freeze, the net charge per cycle was -25.7, -18.2,
-12.0, -0.6, +11.1, +18.3 and +26.7 fC at -150, -100, -60, 0, 60, 100 and 150 ps (tt,
schematic). With `wide` on the freeze, as in the bench, a 150 ps skew sets the flag at tt,
because the pulse is then 490 ps against a 481 ps threshold.
