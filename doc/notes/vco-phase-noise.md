# VCO phase noise from its impulse sensitivity function

The VCO's phase noise is estimated at the lock point from the simulated impulse sensitivity function (ISF) of the tank and tail nodes and from the `.noise` densities of its devices at bias points of the settled cycle, combined by the Hajimiri and Lee relation. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivity and device noise. All figures are from the schematic VCO (the project's own netlists, so CML_DIV2 is its schematic and not the drawn divider's extraction). The bench is `benches/meas/isf.py`, run as `python3 benches/measure.py isf`, and it is not in the sign-off configuration.

## 1. Use from another bench

The bench is a function that the model bench can call at each corner. The corner comes from `SIGNOFF_CORNER` and the deck header from `common`, as in every other bench.

```python
isf.measure(title, workdir, workers=1, point=None) -> dict
```

Its arguments and the keys of its result are listed below.

| Name | Meaning |
|---|---|
| `title` | prefix of every deck and data file that the call writes |
| `workdir` | folder of those files, made if missing |
| `workers` | 2 runs the kick run and the lone-kick run side by side, one ngspice thread each |
| `point` | (band, vtune) of the lock point, or None to run the VCO fit of section 3.1 |
| `offsets` | offset grid in Hz, 1 kHz to 100 MHz, ten points a decade (51) |
| `sources` | dict of source group (`tail`, `bias`, `nmos`, `pmos`, `coil`) to S_phi(f), the one-sided phase density in rad^2/Hz at the output clock (VCO / 2), with the slow response |
| `total` | sum of `sources` |
| `sources_4ns`, `total_4ns` | the same with the 4 ns response only |
| `figures` | band, vtune, frequency, swing, qmax, Gamma_rms and Gamma_dc of outp and tail, slow growth of each, L at 1 and 10 MHz (VCO and output clock, both reads), the bias block's share at 1 and 10 MHz and L at the VCO without it |
| `comments` | summary lines: corner, band, vtune, fVCO, swing, Gamma_rms/Gamma_dc, slow growth, L at 1 and 10 MHz, the bias block's share and L without it, CPU of each part |
| `report` | every line that the bench prints |
| `cpu` | CPU seconds of each part, simulators included |

S_phi is twice L(f), less 6.02 dB for the divider. The `sources` set (with the slow response) is the nearer estimate at 1 MHz and an upper bound above about 3.5 MHz, as explained in section 3.2, so it is the one for a budget that must not come out low. The model bench's own VCO table has a lock point, and passing it as `point` saves the VCO fit.

## 2. Results

The next table holds the figures at each corner for the VCO with the longer mirror devices of the note "VCO tail mirror noise", from one run of the bench each (build/bench/isf/tt, slow and fast). These runs fed the tail mirror from an ideal 20 uA only, so their L is the estimate without the bias block's noise, which section 2.1 adds at tt. L is at the VCO, and the output clock is 6.02 dB lower.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, vtune | 5, 0.6817 V | 6, 0.5878 V | 5, 0.6072 V |
| fVCO | 4.0667 GHz | 4.0675 GHz | 4.0674 GHz |
| Differential peak swing | 0.868 V | 0.832 V | 0.883 V |
| q_max | 1108 fC | 1062 fC | 1127 fC |
| Gamma_rms, Gamma_dc of outp | 0.498, 0.206 | 0.424, 0.131 | 0.504, 0.212 |
| Gamma_rms, Gamma_dc of the tail | 0.507, 0.447 | 0.363, 0.315 | 0.534, 0.457 |
| Slow growth to 45 ns, outp and tail | +0.170, +0.202 | +0.139, +0.155 | +0.198, +0.203 |
| Stretches without a kick, as an ISF | -0.033, -0.020 | -0.025, -0.012 | -0.058, -0.017 |
| L(1 MHz), 4 ns response | -96.6 dBc/Hz | -100.0 dBc/Hz | -96.3 dBc/Hz |
| L(10 MHz), 4 ns response | -121.7 dBc/Hz | -125.1 dBc/Hz | -121.4 dBc/Hz |
| L(1 MHz), with the slow response | -93.4 dBc/Hz | -96.6 dBc/Hz | -93.1 dBc/Hz |
| L(10 MHz), with the slow response | -118.5 dBc/Hz | -121.8 dBc/Hz | -118.2 dBc/Hz |
| Share of the tail and its mirror at 1 MHz | 99.2 % | 98.1 % | 99.4 % |
| CPU, wall time (two workers) | 317.9 s, 220.7 s | 349.8 s, 258.4 s | 283.2 s, 205.9 s |

Before that mend the same bench gave the figures below (build/bench/isf/tt-unmended, slow-unmended and fast-unmended).

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, vtune | 5, 0.6787 V | 6, 0.5802 V | 5, 0.6033 V |
| Differential peak swing | 0.869 V | 0.825 V | 0.891 V |
| Gamma_rms, Gamma_dc of outp | 0.488, 0.182 | 0.425, 0.119 | 0.504, 0.190 |
| Gamma_rms, Gamma_dc of the tail | 0.468, 0.396 | 0.352, 0.292 | 0.488, 0.396 |
| Slow growth to 45 ns, outp and tail | +0.108, +0.150 | +0.056, +0.133 | +0.103, +0.180 |
| Stretches without a kick, as an ISF | -0.074, -0.015 | -0.049, -0.011 | -0.061, -0.035 |
| L(1 MHz), L(10 MHz), 4 ns response | -94.0, -120.9 dBc/Hz | -96.9, -123.6 dBc/Hz | -94.2, -121.2 dBc/Hz |
| L(1 MHz), L(10 MHz), with the slow response | -91.2, -118.1 dBc/Hz | -93.7, -120.4 dBc/Hz | -90.9, -117.9 dBc/Hz |
| Share of the tail and its mirror at 1 MHz | 99.6 % | 99.1 % | 99.6 % |
| CPU, wall time (two workers) | 307.5 s, 221.9 s | 407.8 s, 321.3 s | 270.8 s, 195.0 s |

q_max is the tank capacitance from the coil (C = 1 / (w0^2 L), L = 1.2 nH) times the differential peak swing. A lossless tank would give a sinusoidal outp ISF of amplitude 0.5 and rms 0.35 with this q_max. The positive means of both ISFs are most likely the amplitude's effect on the frequency, since the phase keeps moving for nanoseconds after a kick while the swing recovers. That mechanism was not separated from the rest.

The tail's flicker noise sets the estimate at every offset up to 100 MHz at all three corners, and it is mostly the mirror diode's, multiplied by the mirror ratio. With the tail's gate held at the cycle's v(ib), the tail devices alone give about 22 dB less at tt.

### 2.1 The bias block's noise

In the chip the mirror diode's 20 uA comes from BIAS, and nothing filters the beta multiplier's nodes, so its noise reaches the tail with the full mirror ratio. The bench now gives that noise as a source of its own (`bias`). It was run once at tt with it (build/bench/isf/tt-bias), on the same VCO as the tt run of section 2, and gave the same lock point, ISF and slow growth to the printed digit. The next table compares the estimate with and without the bias block.

| Figure at tt | Ideal 20 uA | With the bias block |
|---|---|---|
| L(1 MHz), L(10 MHz), 4 ns response | -96.6, -121.7 dBc/Hz | -88.2, -112.0 dBc/Hz |
| L(1 MHz), L(10 MHz), with the slow response | -93.4, -118.5 dBc/Hz | -84.9, -108.8 dBc/Hz |
| Share of the bias block at 1 MHz, 10 MHz (slow response) | none | 85.6 %, 89.2 % |
| Share of the tail and its mirror diode at 1 MHz | 99.2 % | 14.4 % |
| Output clock L(1 MHz), L(10 MHz), slow response | -99.4, -124.5 dBc/Hz | -91.0, -114.8 dBc/Hz |

The bias block is the largest source at every offset from 1 kHz to 100 MHz. Its density at the tail's drain is 5.9 times the diode's at 1 MHz (6.3e-19 against 1.06e-19 A^2/Hz, mean over the cycle) and 8.4 times at 10 MHz (2.7e-19 against 3.3e-20 A^2/Hz). It moves over the cycle by 6 % between bias points, with the tail's drain voltage, as the diode's does. Fitted as a / f + b from 1 kHz to 1 MHz, it has a flicker part of 2.2e-19 A^2/Hz at 1 MHz and a flat part of 4.1e-19 A^2/Hz, so two thirds of it at 1 MHz is white noise of the beta multiplier. The flat part falls by 3 dB at about 10 MHz, at the pole of the diode and the tail's gate capacitance. The bench prints these parts at each of the 16 bias points. The note "VCO tail mirror noise" gives its causes in BIAS and the mends tried, none of which was taken.

### 2.2 The filter on the tail's gate

The VCO now feeds the tail's gate through a 200 kOhm and 10 pF low-pass (see the note "VCO tail mirror noise", section 6). The bench found the filter in the VCO's netlist and carried it into every copy of the mirror in its `.noise` deck, and it was run once at tt with the bias block (build/bench/isf/tt-filter). Its estimate is compared below with the run of section 2.1, both with the slow response and at the VCO.

| Figure at tt | No filter | Filter |
|---|---|---|
| Band, vtune, fVCO | 5, 0.6817 V, 4.0667 GHz | 5, 0.7003 V, 4.0666 GHz |
| L(1 MHz), L(10 MHz) | -84.9, -108.8 dBc/Hz | -105.3, -135.5 dBc/Hz |
| L(1 MHz), L(10 MHz) with an ideal 20 uA | -93.4, -118.5 dBc/Hz | -106.2, -135.6 dBc/Hz |
| Share of the bias block at 1 MHz, 10 MHz | 85.6 %, 89.2 % | 19.5 %, 1.0 % |
| Output clock L(1 MHz), L(10 MHz) | -91.0, -114.8 dBc/Hz | -111.3, -141.5 dBc/Hz |

The tail and its mirror give 74.9 % at 1 MHz, most of it the filter resistor's thermal noise. In the kick run of this run the frequency drifted by about 1000 ppm over 260 ns, with a rise of the filtered gate that depends on the time step, so its ISF is less certain than that of the earlier runs (see that note).

## 3. Method

### 3.1 Runs

The lock point is found as the loop's preset finds it: the vco bench's schedule and settling for one band at a time, in the preset's band order, read over the same 2.5 ns windows. A band whose table ends below 4.0625 GHz rules out the lower bands, and one that starts above it the higher bands. The oscillator runs a little above the target at tt, because the fit reads its points before the varactor bias has settled (see the note "Loop: VCO fit disagreed with the vco bench").

Two transients follow, both built from the vco bench's parts in `vco.py` (same VCO and coil netlists, controls through 1 kOhm, vtune through 200 Ohm on C2, CML_DIV2 and AMP_DET loads and routes, start-up kick) with a step of 2 ps:
- The lone-kick run carries one 10 fC kick into outp at 60 ns and one into the tail node 49 ns later, and ends 45 ns after the second.
- The kick run has no kick until 155 ns, just after the lone-kick run ends. Then 40 stretches follow, each a whole number of periods (18, 4.43 ns) long: 20 kicks of 10 fC into outp, 4 of those phases again at 20 fC to check linearity, 14 kicks of 10 fC into the tail node (`xvco.tail`), and 2 stretches without a kick. That is 38 kicks in one transient, inside the specification's 20 to 50.

A kick is a 5 ps current pulse. The phase fraction of each kick steps by the golden ratio, so the kicks of each node spread over the cycle. The two decks differ only in their kick sources, so their time points are the same up to 60 ns, and the kick run is the unkicked reference of the lone kicks.

### 3.2 Impulse sensitivity

Every rising crossing of outp - outn in the kick run is read against a periodic grid with the period fitted over the 10 ns before the first kick. The shift of a kick is the mean phase 2.5 to 4 ns after it, less the straight line fitted over the 1.5 ns before it. That line takes out both the grid's period error and the slow drift that earlier kicks leave (0.1 to 0.65 mrad/ns). The phase of a kick is taken from the kick run's own crossing before it, over the period before that crossing. Gamma = q_max * dphi / dq.

The response does not end at 4 ns. The lone kicks measure how much each ISF grows from the 2.5 to 4 ns window to 45 ns, read against the kick run, and that growth is added to the mean of each ISF. That holds for offsets well below the inverse of the slow response's duration (1 / (2 pi 45 ns) is about 3.5 MHz), so the figures with the slow response are the nearer ones at 1 MHz and an upper bound at 10 MHz.

The stretches without a kick give the reading's own floor, from -0.07 to -0.01 as an ISF in the runs of section 2. The 20 fC kicks agree with the 10 fC ISF interpolated at the same phases within 0.04, which is inside that floor.

### 3.3 Device noise

The kick run's outp, outn, tail and ib voltages are sampled at 16 equal phases of the first cycle after 54 ns. A single `.noise` deck holds, for each bias point, one pair NMOS (outp, outn, tail), one pair PMOS (outp, outn, vdd), the tail device with its own mirror diode fed from an ideal 20 uA source (tail drain held at v(tail)), the tail device again with its gate held at v(ib), and a second copy of the tail and its diode fed from an output of the BIAS subcircuit. Where the vco subcircuit has a low-pass between the diode and the tail's gate, the deck keeps it. The device lines are read from the vco subcircuit, so their sizes follow the design. Every terminal is held by a voltage source, and each drain current is read through a 0 V source and a 1 Ohm CCVS (`h`), whose output is the `.noise` output node. The density is read from 1 kHz to 10 GHz, five points a decade. The white part is the lowest density at 1 GHz and above, and the flicker part at each offset is the rest, interpolated on log scales.

The BIAS copies are enabled (en at vdd) at the corner's supply and temperature, and every one of their eight outputs feeds the diode of one bias point, as each output feeds one consumer's diode in the chip, so two blocks serve the 16 points. The deck's operating point gives each output's current, and a current outside 10 to 30 uA stops the bench, since the beta multiplier also has a state without current. At tt it is 19.98 uA into the diode, against the ideal 20 uA of the other copy. The bias block's density is the bias-fed tail's less the ideal-fed tail's, which holds because the two sources are independent and the mirror's gain is the same for both. The BIAS subcircuit comes from the cells' netlist where it is there, else from the project's schematic.

### 3.4 Combination

For a source of white density S_w(phi) and flicker excess S_f(phi, df) over the cycle, the ISF-weighted density is mean(Gamma_eff^2 S_w) + mean(Gamma_eff sqrt(S_f))^2, and L(df) = that / (q_max^2 8 pi^2 df^2). The flicker term treats the low-frequency noise as one source modulated by the bias, so it reaches the phase through the mean of Gamma_eff times its modulation. The effective ISFs are given below.

| Source | Gamma_eff | Count |
|---|---|---|
| Pair NMOS (outp to tail) | Gamma_outp - Gamma_tail | 2 |
| Pair PMOS (vdd to outp) | Gamma_outp | 2 |
| Tail and mirror (tail to ground) | Gamma_tail | 1 |
| Bias block through the mirror (tail to ground) | Gamma_tail | 1 |
| Coil winding, 2.5 Ohm (across the tank) | Gamma_outp(phi) - Gamma_outp(phi + pi) | 1 |
| Coil substrate, 300 Ohm and 50 fF (each end) | Gamma_outp | 2 |

The devices on outn count through the symmetry of the differential circuit, since Gamma_outn(phi) = Gamma_outp(phi + pi). The coil's resistors are stationary, and their short-circuit current densities at each harmonic of f0 (4kTR / ((n w0 L)^2 + R^2) for the winding) weight the ISF's harmonic content. The DC term of the winding is left out, because the coil shorts the tank at low frequency and a Norton current there has no meaning.

The bias block's noise, and the diode's thermal noise too, reach the tail through the pole of the diode and the tail's gate, so almost none of it is left above 1 GHz. Its white noise below that pole is therefore counted with the flicker part and weighted through the mean of the ISF, which is right for noise confined near DC. For the same reason the bench prints its 1/f3 corner as above 100 MHz.

## 4. Runs and CPU

The earlier bench ran a third transient, the kick run without its kicks, as the reference of every crossing, and read the lone kicks in a run of their own against it. Its 54 stretches held 32 outp kicks, 4 checks, 16 tail kicks and 2 empty stretches, from 60 ns on. It was run again at tt before the change (build/bench/isf/tt-before) and gave every figure of its last hand run to the printed digit. The next table compares it with the present bench at tt on the same VCO, before the mend (build/bench/isf/tt-unmended). The CPU is the user and system time of the simulators.

| Figure at tt | Before (three transients) | After (two transients) |
|---|---|---|
| Gamma_rms, Gamma_dc of outp | 0.490, 0.181 | 0.488, 0.182 |
| Gamma_rms, Gamma_dc of the tail | 0.466, 0.390 | 0.468, 0.396 |
| Slow growth, outp and tail | +0.108, +0.150 | +0.108, +0.150 |
| Stretches without a kick, as an ISF | -0.047, -0.031 | -0.074, -0.015 |
| L(1 MHz), L(10 MHz), 4 ns response | -94.09, -120.96 dBc/Hz | -93.98, -120.85 dBc/Hz |
| L(1 MHz), L(10 MHz), with the slow response | -91.26, -118.15 dBc/Hz | -91.18, -118.08 dBc/Hz |
| CPU: VCO fit | 28.8 s | 31.2 s |
| CPU: kick run | 175.9 s (299 ns) | 188.0 s (332 ns) |
| CPU: reference run | 152.0 s (299 ns) | none |
| CPU: lone kicks | 85.8 s (154 ns) | 85.7 s (154 ns) |
| CPU: `.noise` | 4.1 s | 2.7 s |
| CPU: total | 450.5 s | 307.5 s |
| Wall time | 451.4 s | 221.9 s (two workers) |

Each change was first tried on the waveforms of the earlier run, read again without a new simulation. Their effect at tt is listed below.

| Change | Gamma_dc outp, tail | L(1 MHz), 4 ns | L(1 MHz), slow |
|---|---|---|---|
| None (as run) | 0.181, 0.390 | -94.09 | -91.26 |
| Periodic grid instead of the reference run | 0.185, 0.390 | -94.10 | -91.26 |
| Kick phase from the kick run's own crossings | 0.181, 0.391 | -93.86 | -91.08 |
| 20 of the 32 outp kicks and 14 of the 16 tail kicks, both changes above | 0.187, 0.387 | -93.97 | -91.16 |

The periodic grid changes the ISF by at most 0.004, far inside the floor of 0.05. The kick's phase was read from the reference run's crossings before, which lag the kicked oscillator by the phase that earlier kicks had added, up to 12.5 degrees by the last kick. Taking it from the kick run moves L by 0.23 dB, which is the size of the Gamma_dc error that the floor allows (0.02 on 0.39 gives 0.4 dB in the flicker term). It is a correction, and the present figures carry it. The lone kicks cannot be read against a grid, because the frequency settles by 37 ppm with a time constant of about 12 ns after 50 ns, which reads as an ISF growth of 4 over 45 ns. Read against the kick run, they give the earlier run's values to the fourth digit.

The CPU of each part at each corner is given below, for the runs of section 2. At slow, band 5 misses the target. The run before the mend fitted bands 5, 4 and 6 in the preset's order. The band rule of section 3.1 was added after it, and the run after the mend skipped band 4.

| Part | tt | slow | fast | tt, before the mend | slow, before the mend | fast, before the mend |
|---|---|---|---|---|---|---|
| VCO fit | 34.5 s | 51.9 s (2 bands) | 25.5 s | 31.2 s | 99.7 s (3 bands) | 32.1 s |
| Kick run | 184.1 s | 204.8 s | 178.5 s | 188.0 s | 206.5 s | 158.7 s |
| Lone kicks | 97.4 s | 91.6 s | 77.4 s | 85.7 s | 99.6 s | 76.1 s |
| `.noise`, 64 analyses | 1.9 s | 1.6 s | 1.8 s | 2.7 s | 2.0 s | 3.9 s |
| Total | 317.9 s | 349.8 s | 283.2 s | 307.5 s | 407.8 s | 270.8 s |

The run with the bias block at tt (build/bench/isf/tt-bias) is compared below with the tt run of section 2. Only the `.noise` deck differs between them, and it took 1.5 s more for its 16 further analyses and two BIAS copies. The transients are the same decks and gave the same waveforms, and their 35 s more CPU came from the machine's load, which included the model bench's own ISF run at the same time.

| Part | tt, ideal 20 uA | tt, with the bias block |
|---|---|---|
| VCO fit | 34.5 s | 36.4 s |
| Kick run | 184.1 s | 218.9 s |
| Lone kicks | 97.4 s | 95.2 s |
| `.noise` | 1.9 s (64 analyses) | 3.4 s (80 analyses) |
| Total | 317.9 s | 353.9 s |
| Wall time (two workers) | 220.7 s | 259.7 s |

A shorter settling was tried and not taken. With the lone kicks at 40 ns instead of 60 ns (and the kick run's stretches from 135 ns), the mended VCO at tt (build/bench/isf/tt-settle40, 223.7 s) gave the same ISF within 0.004 and the same L with the 4 ns response within 0.03 dB, but slow growths of +0.131 and +0.278 against +0.170 and +0.202, which moved L(1 MHz) with the slow response from -93.4 to -92.4 dBc/Hz. The slow reading depends on how far the varactor bias has settled at the lone kick. The frequency still moves at 60 ns, as given above, so the slow growth read there may carry part of that error as well.

The same deck took up to 13 % more CPU from one run to the next (lone kicks at tt, 85.7 s and 97.4 s), as the machine's load changed. The budget of about 300 s is met at fast and at tt within that spread, and exceeded at slow, where the kick run alone takes 205 s at 125 C and the fit needs two bands. With the lock point passed in, the call costs 283 s at tt, 298 s at slow and 258 s at fast.

## 5. ngspice and the PSP models

The kit's PSP devices give drain noise in `.noise` through the OSDI models loaded as in signoff's spice init (SPARSE solver, no `.options klu`). What was found:
- The `.noise` input source must carry `ac 1`, else the analysis stops with "ac input not found".
- After `noise`, the current plot is the integrated one. The density is in the plot before it, so the k-th analysis is read with `setplot noise(2k - 1)` and `wrdata ... onoise_spectrum`. Many analyses in one control block cost little (64 took 3 s).
- A CCVS on a 0 V source makes a held node's current the `.noise` output.
- A top-level source can drive a subcircuit's internal node by its flattened name (`xvco.tail`). A port of the subcircuit (ib) has only its outer name, and `v(xvco.ib)` does not exist.
- An `op` before the first `noise` makes a plot of its own (`op1`), so the noise plots keep their numbers.
- With a points-per-summary argument (`noise v(out) vin dec 1 1k 1meg 1`), the density plot also holds every device's contribution (`onoise_n.xb.xp2...`), split into its terms (`_idid` channel thermal, `_flicker`, `_igig` gate).
- KLU was not tried with `.noise`.

## 6. Not done

- The extracted divider was not used, so the tank's load is the schematic divider's.
- The slow part of the response is a single constant from one kick into each node, and a 45 ns wait may still not be its end. It moved by up to 0.08 when the lone kicks came 20 ns earlier.
- Not included are the noise of the varactors' channels and gate feeds (5 kOhm) and of the vgb divider, which act through the tuning gain, the band switches' channel resistance, induced gate noise and the loop filter's noise on vtune.
- The bias block's noise was run at tt only. The slow and fast figures of section 2 are without it.
- The transients still take the 20 uA from an ideal source, so the bias point of the cycle is the ideal source's. BIAS gives 0.1 % less into the diode at tt.
- The bias block's noise at its other consumers (divider, output gates, pump, amplitude detector, window) was not estimated.
- The estimate is not yet called from the model bench, and the jitter budget does not yet use it.
