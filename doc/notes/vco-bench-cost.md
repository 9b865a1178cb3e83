# VCO bench: two decks side by side, no cut in CPU

The VCO bench runs the band table as two transients of four bands each, on two
threads (vco.WORKERS), and judges 1.75 ns at the end of every segment instead
of 2.5 ns. Its wall time at tt fell from 421 s to 256 s. Its CPU did not fall by
half, because every point of the table needs a settling time that is set by the
circuit, as section 2 shows. The settling times (40 ns start, 18 ns after a band
step, 11 ns after a vtune step) are unchanged.

## 1. Where the CPU goes

The deck runs at a fixed 4 ps step, since the PSP devices do not shorten it, so
the CPU grows with the simulated time. The old deck simulated 618 ns (145040
points from 39 ns). About 90 % of its CPU is the loading of the devices, at
three Newton iterations a point (ngspice rusage of an 18 ns run of the same
deck, 809 equations). Of the 618 ns, 352 ns wait after vtune steps, 126 ns
after band steps, 40 ns for the start and 100 ns are windows.

## 2. Measured settling

The waveform of the old deck at tt (`signoff sim` of the unchanged tree,
schematic blocks with the drawn divider extracted) was read cycle by cycle after every vtune step. The frequency still
drifts by 0.2 to 0.3 MHz/ns when the window opens. One exponential fitted
from 3 ns to the window's end gives 10 to 12 ns, and the window then lies
1.3 to 2.9 MHz from the settled value (one fit gives 4.1 MHz), above it after
a step down and below it after a step up. This lag is three to six times the
estimate in the note on the VCO bias settling. The slow mode is the common
mode of the varactor gates, which the vtune step moves through the varactors
and which returns through the 5 kOhm gate feeds and the vgb divider.

A hand run with vtune held and the bands stepped (40 ns after each vtune step,
8 ns after each band step, recorded from 0 s, 448 s of CPU) showed how a band
step settles.

| Band step | Frequency 4 ns / 8 ns after the step, MHz from the window | Swing at 4 ns, mV |
|---|---|---|
| one bit switched out (0 to 1, 2 to 3) | +0.3 to +0.8 / under +0.1 | -1 to -2 |
| three bits, 3 to 4 | +2.6 to +4.5 / +0.1 to +0.3 | -10 to -11 |
| 4 to 3 (the 4-unit pair switched in) | +66 to +89 / +1.7 to +2.1 | -96 to -98 |

A unit that is switched in keeps its plates near vdd until they discharge
through the 10 kOhm plate bias, so its switch conducts late. The swing and
the supply current have a further tail of more than 8 ns. A schedule that held
vtune and stepped the bands upwards (20 ns after a vtune step, 5 ns after a
band step plus 1.5 ns for every further bit, 1.75 ns windows, 395 ns) took 36 %
fewer points, but read the supply current of band 4 30 to 36 uA low, its swing
5 to 8 mV low and fout_max_ghz 1.0 MHz high (run folder
build/signoff/synth.sim.vco.first, 344 s of CPU). It was not taken.

## 3. Change

The lower and the upper four bands are two decks (vco_low, vco_high) with the
old schedule, each with its own 40 ns start, so band 4 begins from the start
instead of after the step from band 3. The windows are 1.75 ns, which still
holds three edges of the divided output down to 1.71 GHz. Read from the old
waveform, a 1.75 ns window ending where the 2.5 ns window ends changes the
figures by at most 1.07 MHz (at the unsettled steps above, 0.08 MHz on
average), 0.08 mV of swing, 4 uA of supply current and 0.5 mV of common mode.
vco.schedule and vco.deck_text keep their defaults, so the decks of the preset
and model benches are unchanged.

## 4. Runs at tt

The old figures are from `signoff sim` of the unchanged tree, the new from
`signoff sim` of the change. Both simulate the schematic blocks with the drawn
divider extracted. The
machine was busier during the new run, so the CPU per point rose from 2.9 ms
to 3.6 ms. The points are the count that does not depend on the load.

| Figure | Old | New |
|---|---|---|
| fout_min_ghz | 1.867 | 1.867 |
| fout_max_ghz | 2.10487 | 2.10487 |
| band_overlap_pct | 45.1272 | 45.0173 |
| kvco_mhz_per_v | 240.827 | 240.586 |
| swing_vpk | 0.79755 | 0.79747 |
| tail_ma | 2.22815 | 2.22836 |
| power_mw | 2.89737 | 2.90029 |
| Simulated time, ns | 618 | 2 x 305 |
| Points written | 145040 | 2 x 66500 |
| ngspice CPU, s | 419.1 | 483.3 |
| Wall time, s | 421 | 256 |

Across the 40 rows of the table, the new frequencies lie within 0.2 MHz of the
old except in band 4 (up to 1.4 MHz lower at 0.375 V, where band 4 now starts
from its own 40 ns start), the swing within 1 mV, the supply current within
11 uA and the tail current within 2 uA. All of these lie inside the settling
lag of section 2.

## 5. Fault run

The fault's patch (band bits in the wrong order) was applied to a worktree of
this commit and the VCO bench run there at tt (/tmp/vco-fault, signoff sim,
schematic). It printed band_overlap_pct = -178.369, with the steps between
adjacent codes alternating between about +200 and -100 to -262 MHz, so the
row band_overlap fails as before. That run took 573 s of ngspice CPU and
305 s of wall time.

Slow and fast were not run, neither with nor without the fault.
