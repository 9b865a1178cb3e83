# Divider quadrature under mismatch

The drawn divider's quadrature row asks for a 3sigma band of the I to Q error
within +-2 deg over 30 mismatch samples at tt. The extracted layout with
2 um by 1.16 um loads and 7 um coupling caps gave a band of -2.61 to
+2.77 deg (mean 0.076 deg, sigma 0.896 deg), while the error without
mismatch is about 0.15 to 0.27 deg. The spread was traced to the load
resistors and the clock devices, and both were resized.

## 1. Mismatch of each device group

The kit's mismatch models give the following one-sigma values. The transistor
length varies by 2 nm on each instance, and the extracted netlist has one
instance a finger, so that term falls with the square root of the finger
count. The rppd values include its width and length terms, and are given on
the whole resistor, contacts included.

| Group | Size | sigma Vt, mV | sigma beta, % | sigma R or C, % |
|-------|------|--------------|---------------|-----------------|
| Clock, drive side | 26 um x 0.13 um, 8 fingers | 2.12 | 0.61 | |
| Clock, latch side | 34 um x 0.13 um, 8 fingers | 1.86 | 0.59 | |
| Drive pair | 16 um x 0.13 um, 8 fingers | 2.70 | 0.65 | |
| Latch pair | 48 um x 0.13 um, 16 fingers | 1.56 | 0.43 | |
| Loads, rppd | 2 um x 1.16 um | | | 1.01 |
| Loads, rppd (new) | 4 um x 2.59 um | | | 0.48 |
| Coupling caps, cap_cmim | 7 um x 7 um | | | 0.14 |
| Feed resistors, rppd | 0.5 um x 19 um | | | 0.66 |

The feed resistors carry no DC current, and the bias diode and filter are
common to both clock gates, so none of them moves the quadrature.

## 2. Sensitivity of each device

Each device of the master latch, one slave load and one slave clock device
was moved by one sigma in a run without mismatch (quadrature bench at 4.0 GHz,
extracted layout). A threshold shift was applied as a source in series with
the gates of every finger, a beta shift as a change of width, and a
resistance shift as a change of length. The nominal error there is
+0.151 deg, and the changes from it are listed below.

| Device | Shift | Error change, deg |
|--------|-------|-------------------|
| xmc1, drive-side clock | Vt +2.12 mV | -0.210 |
| xmc2, latch-side clock | Vt +1.86 mV | +0.239 |
| xmc3, slave drive-side clock | Vt +2.12 mV | +0.209 |
| xmd1, drive pair | Vt +2.70 mV | -0.079 |
| xmd2, drive pair | Vt +2.70 mV | +0.042 |
| xml1, latch pair | Vt +1.56 mV | -0.005 |
| xml2, latch pair | Vt +1.56 mV | +0.023 |
| xmc1 | beta +0.61 % | +0.091 |
| xmc2 | beta +0.59 % | -0.115 |
| xmd1 | beta +0.65 % | +0.043 |
| xml1 | beta +0.43 % | -0.020 |
| xrlip, load | R +1.01 % | -0.304 |
| xrlin, load | R +1.01 % | +0.054 |
| xrlqp, load | R +1.01 % | +0.408 |

The shares of the variance are listed below, with the slave taken as the
mirror of the master where it was not run. The sum gives a sigma of 0.73 deg,
against 0.82 deg from 15 samples at the same frequency.

| Group | Variance, deg^2 | Share |
|-------|-----------------|-------|
| Loads | 0.265 | 49 % |
| Clock devices, Vt | 0.203 | 38 % |
| Clock devices, beta | 0.043 | 8 % |
| Drive and latch pairs | 0.026 | 5 % |

A load's mismatch offsets its output, and only the rising crossings are
judged, so the offset goes straight into the error. A clock device's
threshold moves the instant at which the two clock devices of a latch carry
equal current, by the threshold shift over the slope of the gate voltage.

## 3. Attempts

Each attempt below was run with seeds 1 to 15 at 4.0 GHz alone, with the
change made in the extracted netlist of the old drawing, so that the samples
differ only in the change.

| Run | Change | Mean, deg | Sigma, deg | 3sigma band, deg |
|-----|--------|-----------|------------|------------------|
| 0 | none | +0.344 | 0.821 | -2.12 to +2.81 |
| 1 | loads 4 um x 2.585 um, same resistance | +0.289 | 0.594 | -1.49 to +2.07 |
| 2 | as 1, coupling caps 10 um x 10 um | +0.220 | 0.458 | -1.15 to +1.59 |

Two changes of the clock devices alone were tried without mismatch, with a
threshold shift scaled to their new area. Doubling their width and the bias
diode's at the same length made the error change of xmc1 worse (-0.252 deg
for 1.50 mV), because the larger gates take more of the coupling caps'
swing. Doubling width and length gave -0.191 deg for 1.06 mV and cut the
output swing from 552 to 434 mV. Neither was kept. With 10 um coupling caps
instead, xmc1 and xmc2 moved the error by -0.155 and +0.168 deg, about 0.7
of the first values, and the output swing rose from 552 to 669 mV.

## 4. Fix

The loads are drawn 4 um wide and 2.59 um long. The resistance stays the
same, because the longer body makes up for the lower contact resistance of
the wider heads. The coupling caps are 10 um by 10 um (about 150 fF), which
raises the gate swing and, with it, the class-AB current of the clock
devices. The load row moves up by 0.85 um to keep its guard ring clear of
the latch pair's ring, and the coupling caps keep their inner and upper
edges. Each output gains 0.5 fF of wiring and each clock net 1 fF.

The full configuration run on the redrawn layout (30 samples at tt, three
frequencies a sample) gave the result below. The seeds are the same, but the
extraction numbers the devices afresh, so the samples draw differently from
the runs above.

| Layout | Mean, deg | Sigma, deg | 3sigma band, deg | Samples, deg |
|--------|-----------|------------|------------------|--------------|
| 2 um loads, 7 um caps | +0.076 | 0.896 | -2.61 to +2.77 | |
| 4 um loads, 10 um caps | -0.068 | 0.405 | -1.28 to +1.15 | -1.24 to +0.51 |

Without mismatch the redrawn layout gives 0.112, 0.127 and 0.138 deg at 3.9,
4.0 and 4.1 GHz (tt), with 808 mV at the pins and an output swing of 668 mV
at 4.0 GHz.

The divider bench on the extracted layout in the synthesizer's configuration
still meets its rows at tt. The larger gate swing lowers the minimum input
and raises the current, and f_SO barely moves because the bias is unchanged.
Slow and fast have not been rerun.

| Figure (tt, extracted layout) | 2 um loads, 7 um caps | 4 um loads, 10 um caps |
|-------------------------------|-----------------------|------------------------|
| sense_ratio                   | 0.052                 | 0.029                  |
| detect_ratio                  | 6.28                  | 11.28                  |
| fso_ghz                       | 2.079                 | 2.068                  |
| div_current_ma                | 5.78                  | 6.40                   |
| out_swing_mv                  | 535                   | 663                    |
| iq_error_deg                  | 0.03                  | -0.06                  |
