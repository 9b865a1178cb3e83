# Lanes bench: the divider's own drive and 64 enable offsets

The gate bench used to drive one OUT_GATE from an ideal trapezoid (1.0 V
common mode, 0.4 V differential peak, 500 Ohm a side) and counted runt pulses
on the I and Ib pins over 16 enable offsets each way. With the old buffers it
counted 11 at slow. The same buffers counted 348 at slow once the bench took
the drive from the divider itself (see the first-pulse note), because the
divider's outputs sit lower (0.85 V mean at slow) and are far from a
trapezoid.

The bench now drives CML_DIV2 from a sine at twice the lane rate, 0.9 V common
mode and 0.73 V differential peak (the least VCO swing, at slow), through
170 Ohm a side, the tank impedance implied by the VCO's 5 kOhm bias feed. The
divider carries 16 fF of route on each pin and drives both gates, the MMD's
buffer and its dummy (each into an inv_2 and 8 fF), as in the core. Each gate
feeds two buffers and two drivers into 150 fF, so all four lanes are judged.

The enable moves every 5 output periods plus 1/128 of a period, so 64 openings
and 64 closings walk across one period of 2.05 GHz in one 330 ns run. A pulse
counts as a runt when it is under 80 % of a half period at vdd / 2, or when it
passes a quarter of the swing without reaching vdd / 2. A pulse that crosses
zero at the gate's differential output but never reaches the pin also counts,
so a swallowed first pulse is not missed. Before every opening each lane must
rest at its closed level (I and Q low, Ib and Qb high).

The whole gate bench, with its steady runs at three frequencies, REF_RX and
BIAS, costs 451 s of CPU at tt, 442 s at slow and 495 s at fast, measured
while the machine carried other runs.

## Changed

The enable now moves every 4 output periods plus 1/128 of a period, and the
sweep runs as three decks side by side that place it at the same 64 offsets
each way. The note on the gate bench's cost has the change and its figures.
