# Pump: dummy node lost at power-up

Every settling and ten-cycle run of the loop bench dropped vtune by about 90 mV at the
pump's release, 92 ns after the supply ramp. A probe of the tt settling deck showed the
dummy node between 0.01 and 0.2 V through the freeze, with vtune at 0.63 V.

The cause is the order in which the pump's currents come up. BIAS charges the pump's NMOS
gate line (about 3 pF of DN gates) with its 20 uA output, and ib reaches its final level
after about 80 ns. DN follows ib at once. UP follows pb, which one 20 uA NMOS unit had to pull
down across several pF of PMOS gates, so UP trailed DN by about 30 ns. Both currents are
steered into the dummy while frozen, and the follower has no current of its own until its
tails are biased, so DN pulled the dummy to ground. It came back only once UP had caught up,
near 140 ns. In the same case released at 163 ns, when the dummy had come back to within
15 mV, vtune stepped by only 1.5 mV (tt), so a release with the bias settled, as on a return
from HOLD, is not affected. The fault is one of power-up.

Fix:

- pb is fed by four NMOS units into a diode four times as wide, so it settles four times faster
  at the same voltage.
- a 10 kOhm rppd in the DN gate line delays DN by about as much as pb delays UP.
- each follower pair has two tail units, and the dummy capacitor is 0.5 pF instead of 1 pF.

Shorter cascode tops (half the length) also sped up the start, but the UP/DN mismatch rose
from 3.1 % to 9.9 % (DC sweep, tt), so they were not kept. A 20 kOhm gate resistor let DN
trail and lifted the dummy 85 mV above vtune at tt.

The figures below come from the pump bench's release case, shortened to a 60 ns preset and
a 100 ns freeze, from power-up with BIAS (schematic, tt unless named). The gap is the worst
dummy-to-vtune difference from 80 ns on, over the whole waveform.

| Pump | Dummy at 50 / 80 / 100 ns | Gap from 80 ns |
|---|---|---|
| as before | 0.014 / 0.024 / 0.098 V | -575 mV |
| pb fed by four units | 0.015 / 0.253 / 0.629 V | -347 mV |
| and two tail units per pair | 0.026 / 0.375 / 0.618 V | -225 mV |
| and 0.5 pF | 0.024 / 0.481 / 0.618 V | -119 mV |
| and 10 kOhm in the DN gates | 0.163 / 0.585 / 0.599 V | +29 mV (switching glitch) |
| same, slow | 0.194 / 0.520 / 0.585 V | -50 mV |

The +29 mV left at tt is the dummy's glitch at each steering event, not a hold error. The
bench now samples the dummy and vtune 1 ns before each reference edge, where the pump is
idle, and prints the worst gap as dummy_error_mv and the largest vtune change over the six
cycles after the release as release_step_mv.

The full release case (preset to 200 ns, frozen in lock to 1.2 us, then six cycles) gives
the following at each corner (pump bench, schematic). The dummy gap is sampled from 80 ns.

| Corner | release_step_mv | dummy_error_mv | Gap at 89 ns | Worst gap from 100 ns |
|---|---|---|---|---|
| tt | +0.56 | -13.3 (at 81 ns) | -3.7 mV | -1.9 mV |
| slow | +1.04 | -41.0 (at 81 ns) | -0.2 mV | +15.5 mV (at 105 ns) |
| fast | +0.78 | -1.8 | -1.2 mV | -1.8 mV |

At slow DN now trails UP a little, so the dummy overshoots by 15 mV and settles with the
30 ns of the DN gate line; it is within 3 mV from 160 ns on. In the loop bench's settling
runs vtune at the first reference edge after the release is within 2 mV of its preset at
slow and fast, where it had dropped by about 90 mV.
