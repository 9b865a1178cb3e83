# Quadrature bench: error still moving at 6 ns

The divider bench reads its plain quadrature error from 6 ns after the start, where
the note on the divider's symmetric start placed the end of the start-up imbalance.
On the extracted layout the error is still moving there. A 20 ns run at 4.0 GHz (tt,
no mismatch, equivalent tank with 855 mV drive) gave these errors over 4 ns windows.

| Window start | Error |
|---|---|
| 2 ns | -0.587 deg |
| 4 ns | -0.059 deg |
| 6 ns | 0.143 deg |
| 8 ns | 0.223 deg |
| 10 ns | 0.255 deg |
| 12 ns | 0.267 deg |
| 14 ns | 0.271 deg |
| 16 ns | 0.271 deg |

The remainder shrinks by about e every 2 ns. The cause is the clock gates' mean
levels, which the first cycles of the drive leave apart and which then even out
through the 10 kOhm feeds. In a second run with the same drive, the means of ckp and ckn over 2 ns
windows were 19 mV apart at the start, 2.1 mV from 4 ns, 0.2 mV from 8 ns and
under 0.1 mV from 12 ns. A gate offset shifts the clock's crossing point, and so
the spacing of I and Q.

Fix: the quadrature bench judges the window from 12 to 16 ns, within 0.005 deg of
the settled figure. Two checks in the same window showed that the figure rests on
the design and not on the run. With 120 points a cycle instead of 60 the error moved
by 0.003 deg. A drive of 880 mV instead of 855 mV, more than the 3 % that the
divider's own input takes from the tank, moved it by 0.0004 deg.

The divider bench still reads its iq_error_deg from 6 ns and was not changed.
