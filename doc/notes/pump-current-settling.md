# Pump: current settling after power-up and the loop's slow tail

The tt settling run of the last sign-off decayed with a time constant of about 450 ns from
300 ns on, slower than the loop allows. The loop's own poles (160 uA, 258 MHz/V at the tt
lock point, C1 26.3 pF, R 10.9 kOhm, C2 2.2 pF, division 32.5) give a natural frequency of
6.7 Mrad/s and a damping of 0.96, so the phase error should decay with about 156 ns. That
run started with the 90 mV drop at the release (see the pump note on the dummy at power-up),
so its tail held the dummy's recovery as well as the loop's.

To see whether the pump's offset moves while the loop settles, the pump was fed from BIAS
after a 2 ns supply ramp, with UP and DN each held on into a fixed output at the lock point
(DC outputs, transient, schematic).

| Time after power-up | UP / DN at tt, 0.633 V | Mismatch tt | UP / DN at slow, 0.535 V | Mismatch slow |
|---|---|---|---|---|
| 100 ns | 147.5 / 151.8 uA | -2.9 % | 159.6 / 159.4 uA | +0.1 % |
| 150 ns | not sampled | | 178.1 / 181.9 uA | -2.1 % |
| 200 ns | 160.7 / 161.7 uA | -0.6 % | 183.9 / 184.8 uA | -0.5 % |
| 300 ns | 162.4 / 161.8 uA | +0.4 % | 186.9 / 185.2 uA | +0.9 % |
| 1 us | 162.7 / 161.8 uA | +0.5 % | 187.4 / 185.2 uA | +1.1 % |

BIAS delivers its final current from about 100 ns, but the pump's gate lines settle for
another 200 ns, so the pump's current is still 10 % low and its mismatch moves by about 3 %
during the first 200 ns after the loop's release at 92 ns. Across the overlap that is a
static offset moving by about 10 ps, and it is over by 300 ns. It therefore does not explain
a tail from 300 ns on.

With the dummy held from power-up the tail of the settling runs is shorter. At tt the phase
error went from -18.2 ps at 384 ns to -12.9, -10.7 and -9.1 ps at the following 96 ns steps,
towards about -6.9 ps, a decay of about 200 ns, close to the 156 ns of the loop's poles once
the (1 + t / tau) shape of a nearly critically damped loop is allowed for (loop bench,
settling run, tt, schematic).
