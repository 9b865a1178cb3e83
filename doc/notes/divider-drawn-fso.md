# Divider f_SO on the drawn cell

After the layout cleanup each output still carries about 30 fF of wiring, ten
times the schematic's old estimate. With the first sizes (225 Ohm loads, bias
diode at 1/80 of the clock devices) the extracted cell self-oscillated at
1.74 GHz at tt (divider bench), and hand runs of the same extraction gave
1.62 GHz at slow and 1.85 GHz at fast. The band of 3.9 to 4.1 GHz then lies
above twice f_SO at every corner, and the worst minimum input at tt was
131 mV at 4.1 GHz.

f_SO scales with 1 / (R C) (reference, Section 5.2, Equation 19). Hand runs
of the f_SO deck on the extracted cell compared the knobs at tt.

| Change (extracted cell, tt)             | f_SO, GHz | Self-oscillation swing, V |
|-----------------------------------------|-----------|---------------------------|
| none                                    | 1.758     | 0.253                     |
| drive pair 20 um (from 16 um)           | 1.830     | 0.249                     |
| drive pair 24 um                        | 1.877     | 0.245                     |
| loads 0.85 R                            | 1.923     | 0.180                     |
| loads 0.85 R, bias 1/94                 | 1.988     | 0.253                     |
| loads 0.8 R, bias 1/100                 | 2.079     | 0.255                     |

Fix: the loads were cut to 180 Ohm (rppd l 1.16 um) and the bias diode to
0.6 um (1/100 of a latch's clock devices), so the current rises about 25 % and
the swing holds. The latch and drive pairs are unchanged, which keeps the latch
gain at slow. The divider bench on the extracted layout:

| Figure         | tt    | slow  | fast  |
|----------------|-------|-------|-------|
| sense_ratio    | 0.052 | 0.082 | 0.086 |
| detect_ratio   | 6.28  | 4.32  | 3.60  |
| fso_ghz        | 2.079 | 1.900 | 2.188 |
| iq_error_deg   | 0.03  | 0.13  | 0.05  |
| div_current_ma | 5.78  | 5.14  | 6.09  |
| out_swing_mv   | 535   | 493   | 522   |

The divider now draws 6.9 mW at tt (5.78 mA at 1.2 V) against 6.0 mW for the
schematic run of record (5.0 mA).
