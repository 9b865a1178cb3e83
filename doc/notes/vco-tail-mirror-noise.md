# VCO tail mirror noise

The tail mirror's diode and tail device now have L = 0.6 um and W = 2.4 um (twice the former 0.3 um and 1.2 um, the same W/L), and the tail is 117 devices instead of 122. The larger gate area takes 2.1 to 3.1 dB off the VCO's estimated phase noise at 1 MHz over the three corners, and the vco bench's figures at tt stay within 1 % of their former values. The bias block's own noise, which the same mirror carries, then cost 8.5 dB at 1 MHz (section 5), and no mend of BIAS kept its current and start-up, so BIAS is unchanged. The tail's gate is now fed through an RC low-pass (200 kOhm, 10 pF) that filters the diode's and the bias block's noise alike, with a replica fast start that holds the gate at the diode's voltage for about 1 us after en rises (section 6). With the bias block's noise counted, it takes L(1 MHz) at the VCO from -84.9 to -105.3 dBc/Hz and L(10 MHz) from -108.8 to -135.5 dBc/Hz, and the vco bench's tail current at tt is 1.5 % above that of the VCO without it. An earlier filter (section 2.1) was not taken. Every figure here is from the schematic, at tt (1.2 V, 27 C) unless named, and every phase-noise figure is an estimate from the ISF bench (see the note "VCO phase noise from its impulse sensitivity function"), not a noise simulation.

## 1. Cause

The ISF bench gave L(1 MHz) = -94.0 dBc/Hz at the VCO with the 4 ns response, and 99.6 % of it came from the tail and its mirror. The tail's flicker noise is mostly the diode's (one 1.2 um / 0.3 um device), whose gate noise the 122 tail devices carry with the full mirror ratio. With the tail's gate held at the cycle's v(ib), the tail devices alone gave 21 dB less. The bias block's 20 uA reaches the tail with the same gain, and section 5 gives its noise.

## 2. Attempts

Each attempt was first estimated with the ISF and the bias points of the unmended tt run (build/bench/isf/tt-unmended), with only the `.noise` of the tail and its mirror taken again (a script outside the bench, about 3 s of CPU each). That holds where the bias point does not move. The filter moves no DC voltage, and the longer devices move the tail current by the amount listed, which the full run of section 4 takes into account. L is at the VCO, and the output clock is 6.02 dB lower.

| Attempt | L(1 MHz), 4 ns | L(10 MHz), 4 ns | L(1 MHz), slow | L(10 MHz), slow | Tail current in the `.noise` deck |
|---|---|---|---|---|---|
| As built: 1.2 / 0.3 um, 122 | -94.0 | -120.9 | -91.2 | -118.1 | 2.190 mA |
| (a) 1.8 / 0.45 um, 122 | -95.9 | -121.7 | -93.1 | -118.9 | 2.256 mA |
| (a) 1.8 / 0.45 um, 119 | -96.1 | -121.9 | -93.3 | -119.1 | 2.200 mA |
| (a) 2.4 / 0.6 um, 122 | -97.4 | -122.5 | -94.6 | -119.7 | 2.291 mA |
| (a) 2.4 / 0.6 um, 117 | -97.7 | -122.8 | -94.9 | -120.0 | 2.197 mA |
| (a) 3.6 / 0.9 um, 122 | -99.2 | -124.6 | -96.4 | -121.9 | 2.330 mA |
| (b) 2 MOhm, 1 pF | -101.9 | -135.4 | -99.2 | -134.0 | 2.185 mA |
| (b) 1 MOhm, 2 pF | -103.2 | -135.6 | -100.5 | -134.3 | 2.187 mA |
| (b) 500 kOhm, 5 pF | -106.4 | -136.0 | -103.8 | -134.9 | 2.189 mA |
| (b) 200 kOhm, 10 pF | -107.5 | -136.1 | -104.9 | -135.0 | 2.190 mA |
| (c) 2.4 / 0.6 um, 122, 2 MOhm, 1 pF | -105.6 | -136.3 | -102.9 | -135.3 | 2.278 mA |

The longer devices at the same W/L raise the tail current, because the tail works at about 0.32 V of drain voltage against the diode's 0.44 to 0.51 V, and a longer channel loses less to that difference. Fewer tail devices bring it back. The filter's resistor adds its own thermal noise, which the same RC filters, so that a larger capacitor does more than a larger resistor.

### 2.1 The filter

The filter was drawn as a kit rhigh resistor (w 0.5 um, l 735 um, 2 MOhm) from ib to a new tail gate node and a 1 pF MIM capacitor to ground, a corner of 80 kHz. Charging 1 pF to the diode's 0.51 V takes 26 ns of the 20 uA reference, and through the resistor it takes microseconds. A fast-start switch (NMOS, 2 um / 0.13 um) was placed across the resistor, driven by a one-shot made of a MIM capacitor from en and an rhigh resistor to ground (0.5 pF and 600 kOhm, or 1 pF and 1.5 MOhm), and the clamp was moved to the tail's gate. The start was simulated from zero (uic) with the isf bench's deck, an ideal 20 uA and en high from the start, and the table below compares it with the present VCO.

| Time after start | Swing, as built | Tail, as built | Swing, filter and 300 ns one-shot | Tail | Swing, filter and 1.5 us one-shot | Tail |
|---|---|---|---|---|---|---|
| 10 to 20 ns | 0.864 V | 2.16 mA | 0.000 V | 0.06 mA | 0.000 V | 0.06 mA |
| 40 to 50 ns | 0.869 V | 2.21 mA | 0.763 V | 1.64 mA | 0.804 V | 1.81 mA |
| 100 to 110 ns | 0.868 V | 2.21 mA | 0.813 V | 2.00 mA | 0.866 V | 2.21 mA |
| 290 to 300 ns | 0.868 V | 2.21 mA | 0.816 V | 2.01 mA | 0.869 V | 2.22 mA |

With the shorter one-shot the switch opened before the tail's gate had reached the diode's voltage, and the rest would have taken microseconds. With the longer one it stayed 30 ns late. The vco bench starts from the operating point with en high, so the one-shot never fires there, and a start from the operating point in the same deck showed the cause of its result: the tail ran at 2.33 mA, 5.4 % above the started run, with 0.895 V of swing, and fell by only 0.05 % in 400 ns. Section 6.1 shows that the offset is a charge step onto the tail's gate when the oscillation starts, which the resistor returns only with its own time constant of microseconds. The vco bench on the filtered VCO (build/signoff/synth.sim.vco.filter) gave the figures in section 3. A lower resistor with a larger capacitor would keep the offset smaller but needs more charge than the 20 uA can deliver within 100 ns, so the filter was dropped.

## 3. vco bench at tt

The next table compares the vco bench on both attempts that were run with the clean-clone run of the VCO as built.

| Figure | As built (clean clone) | Filter, 2 MOhm and 1 pF | Longer devices, 2.4 / 0.6 um, 117 |
|---|---|---|---|
| Output range | 1.867 to 2.105 GHz | 1.862 to 2.096 GHz | 1.867 to 2.104 GHz |
| Least band overlap | 45.1 % | 43.7 % | 45.1 % |
| Gain | 241 MHz/V | 229 MHz/V | 239 MHz/V |
| Swing | 0.80 V | 0.83 V | 0.80 V |
| Tail current, power | 2.23 mA, 2.9 mW | 2.41 mA, 3.12 mW | 2.23 mA, 2.90 mW |
| Lock point | not given | band 6, 0.533 V | band 5, 0.696 V |
| CPU, wall time | not run here | 610.5 s, 314.6 s | 514.4 s, 267.4 s |

The longer devices keep every figure within 1 %. Their larger gate area (168 um^2 of tail gate against 44) has to be charged by the 20 uA at power-up, so the start from zero was simulated as in section 2.1.

| Time after start | Swing, as built | Tail, as built | Swing, longer devices | Tail, longer devices |
|---|---|---|---|---|
| 10 to 20 ns | 0.864 V | 2.16 mA | 0.745 V | 1.21 mA |
| 20 to 30 ns | 0.869 V | 2.21 mA | 0.825 V | 1.94 mA |
| 40 to 50 ns | 0.869 V | 2.21 mA | 0.862 V | 2.18 mA |
| 70 to 80 ns | 0.868 V | 2.21 mA | 0.866 V | 2.22 mA |
| 290 to 300 ns | 0.868 V | 2.21 mA | 0.866 V | 2.22 mA |

The longer devices reach their final swing and tail current about 40 ns later than before, 70 ns after the start, inside the 100 ns after which the loop bench's whole-transistor deck measures. In the sequencer the bias state gives 2 us.

## 4. ISF bench on the mended VCO

The ISF bench was run in full on the VCO with the longer devices (build/bench/isf/tt), so its ISF, bias points and lock point are the mended VCO's own. The next table compares it with the run before the mend (build/bench/isf/tt-unmended).

| Figure at tt | Before the mend | Longer devices, 117 |
|---|---|---|
| Lock point | band 5, 0.6787 V, 4.0676 GHz | band 5, 0.6817 V, 4.0667 GHz |
| Swing | 0.869 V | 0.868 V |
| Gamma_rms, Gamma_dc of outp | 0.488, 0.182 | 0.498, 0.206 |
| Gamma_rms, Gamma_dc of the tail | 0.468, 0.396 | 0.507, 0.447 |
| Slow growth, outp and tail | +0.108, +0.150 | +0.170, +0.202 |
| Stretches without a kick, as an ISF | -0.074, -0.015 | -0.033, -0.020 |
| Tail flicker at 1 MHz, mean over the cycle | 2.54e-19 A^2/Hz | 1.06e-19 A^2/Hz |
| L(1 MHz), L(10 MHz), 4 ns response | -94.0, -120.9 dBc/Hz | -96.6, -121.7 dBc/Hz |
| L(1 MHz), L(10 MHz), with the slow response | -91.2, -118.1 dBc/Hz | -93.4, -118.5 dBc/Hz |
| Share of the tail and its mirror at 1 MHz | 99.6 % | 99.2 % |

The tail's flicker fell by 3.8 dB, as the estimate of section 2 gave. The phase noise fell by less (2.6 dB at 1 MHz with the 4 ns response, 2.2 dB with the slow response), because the tail's ISF grew: its mean rose by 0.05 and its slow growth by 0.05. Both changes exceed the reading's floor of about 0.02 on a mean of 14 kicks, so they are taken as the larger tail devices' own, most likely through the tail node's larger capacitance, which was not examined further. The mirror diode still gives about 22 dB more than the tail devices, so a further mend would again be on the diode.

The bench also ran on the mended VCO at slow and fast (build/bench/isf/slow and fast, against slow-unmended and fast-unmended). L at each corner before and after the mend is given below, in dBc/Hz at the VCO.

| Corner | L(1 MHz), 4 ns | L(10 MHz), 4 ns | L(1 MHz), slow response | L(10 MHz), slow response |
|---|---|---|---|---|
| tt | -94.0 to -96.6 | -120.9 to -121.7 | -91.2 to -93.4 | -118.1 to -118.5 |
| slow | -96.9 to -100.0 | -123.6 to -125.1 | -93.7 to -96.6 | -120.4 to -121.8 |
| fast | -94.2 to -96.3 | -121.2 to -121.4 | -90.9 to -93.1 | -117.9 to -118.2 |

## 5. The bias block's noise

The ISF bench now feeds a copy of the tail and its diode from BIAS (see the note "VCO phase noise from its impulse sensitivity function", sections 2.1 and 3.3). At tt the bias block's noise is 5.9 times the diode's at the tail at 1 MHz and 8.4 times at 10 MHz. With it, L at the VCO (slow response) is -84.9 dBc/Hz at 1 MHz and -108.8 dBc/Hz at 10 MHz, against -93.4 and -118.5 dBc/Hz with an ideal 20 uA. Its share is 85.6 % at 1 MHz and 89.2 % at 10 MHz (build/bench/isf/tt-bias).

### 5.1 Where it comes from

BIAS alone was simulated in a hand deck outside the project, enabled at tt with ib1 into a held 0.44 V (about the diode's voltage), and the `.noise` of ib1 was split by device. The next table lists the largest contributions to the output current's density.

| Device | 1 kHz (A^2/Hz) | 1 MHz (A^2/Hz) | White part at 1 MHz |
|---|---|---|---|
| Xp2, PMOS diode, 8 um / 1 um | 1.00e-20 | 2.59e-23 | 1.31e-23 channel, 0.30e-23 gate |
| Xp1, PMOS mirror onto nb | 2.95e-21 | 7.6e-24 | 3.8e-24 |
| Xn1, NMOS diode | 3.12e-21 | 6.3e-24 | 2.6e-24 |
| Xo1, output to the VCO | 2.40e-21 | 6.2e-24 | 3.1e-24 |
| Xr1, rppd, 5.2 kOhm | 1.2e-23 | 6.1e-24 | 6.0e-24 |
| Xn2, NMOS with the resistor | 7.0e-22 | 2.8e-24 | 1.6e-24 |
| Total | 1.92e-20 | 5.50e-23 | 3.59e-23 |

At 1 MHz about two thirds of it is white. The PMOS diode Xp2 gives nearly half, because its noise sits inside the beta multiplier's loop, whose gain carries it 4.2 times as strongly (in power) as the channel noise of the output device Xo1, a device of the same size and current. Every device of the loop is lifted in the same way, and the resistor's noise takes a tenth. Larger or longer devices reduce the flicker part only, which is a third at 1 MHz.

### 5.2 Attempts

Each attempt was estimated with the ISF, bias points and lock point of build/bench/isf/tt-bias, with only the bench's `.noise` deck taken again on a changed copy of BIAS. That holds where the bias point does not move, and the tail's bias point here does not depend on BIAS. The current and start-up come from the gate bench's bias deck (the function `lanes.bias_figures`, final current of the eight outputs and the time to stay within 5 % after en), run at each corner on the same copy. The next table lists them, with L at the VCO with the slow response.

| Attempt | Current, tt / slow / fast | Start, tt / slow / fast | Bias share at 1 MHz | L(1 MHz) | L(10 MHz) |
|---|---|---|---|---|---|
| As built | 19.88 / 22.95 / 19.12 uA | 50.0 / 68.6 / 31.1 ns | 85.6 % | -84.9 | -108.8 |
| (a) Every core and output device twice W and L | 19.40 / 23.18 / 19.37 uA | 142.2 / 205.6 / 54.0 ns | 81.3 % | -86.1 | -113.0 |
| (b) Every PMOS 16 um / 2 um | 19.81 / 23.05 / 18.86 uA | 158.2 / 208.6 / 101.5 ns | 82.1 % | -85.9 | -112.7 |
| (c) Xp1 and Xp2 only 16 um / 2 um | 18.83 / 22.25 / 17.67 uA | 69.2 / 93.6 / 43.1 ns | 82.1 % | -85.9 | -110.0 |
| (d) Every PMOS 4 um / 2 um (same area, a quarter of the W/L) | 17.45 / 18.91 / 17.03 uA | 86.2 / 107.6 / 45.7 ns | 76.3 % | -87.1 | -112.7 |
| (e) Every PMOS 6 um / 1.5 um | 18.82 / 21.46 / 18.15 uA | 72.2 / 94.6 / 42.5 ns | 81.2 % | -86.1 | -110.8 |
| (e) with the rppd at 18 um instead of 19 um | 20.17 / 22.99 / 19.48 uA | 70.2 / 94.6 / 48.3 ns | 82.5 % | -85.8 | -110.5 |
| (f) 50 kOhm (rhigh, 17 um) from pb to the output gates | 19.88 / 22.95 / 19.09 uA | 162.0 / 165.6 / 142.5 ns | 88.8 % | -83.8 | -111.9 |
| (f) the same with 200 kOhm (68 um) | 19.87 / 22.95 / 19.08 uA | 514.4 / 497.6 / 467.0 ns | 90.5 % | -83.1 | -114.2 |

The larger devices cut the flicker part by four (a) or by 2.4 (b) and, through pb's larger capacitance, much of the noise at 10 MHz, but they take up to three times as long to start. A lower W/L in the PMOS mirror (d, e) lowers its transconductance and so its white noise as well, but it moves pb down, which moves the current by 5 to 18 %, and the start grows by 11 to 39 ns. With the resistor trimmed back (e), the current is 1.5 % high at tt and 1.9 % high at fast, the start is 26 ns late at slow, and L improves by only 0.9 dB at 1 MHz. A resistor alone between pb and the output gates (f), with their own gate capacitance as the filter, helps above its corner of some MHz, but it adds its own thermal noise below the corner, so L at 1 MHz is worse, and the start takes about 100 to 460 ns more. A filter that helps at 1 MHz needs a corner well below it (an RC of more than about 1 us) and so a fast-start path, as the filter on the tail's gate of section 2.1 did. None of the attempts keeps the current within 1 % and the start within 20 ns at every corner, so none was taken and BIAS is unchanged.

## 6. The filter with a replica start

The filter now on the tail's gate is a 200 kOhm rhigh resistor (w 0.5 um, l 73.5 um) from ib to ibf and a 10 pF MIM capacitor (81.6 um square) from ibf to ground, a corner of 72 kHz with the tail's own gate capacitance. The clamp pulls ibf down while en is low. For the start, a one-shot (1 pF from en and 1.2 MOhm to ground, squared by two minimum inverters) turns on for about 0.9 us after en rises. During it, an 8x copy of the diode on ib draws 160 uA through a PMOS diode, whose mirror feeds that current into eight diode devices on ibf, so ibf is driven to the diode's voltage through eight times the diode's transconductance. The PMOS devices (12.4 um / 0.5 um) place the copy's drain at the diode's voltage, and both 8x copies have the same source switch. Every figure of this section is from the schematic at tt, in the isf bench's deck (band 5, vtune 0.6817 V, the coil, the divider and the detector as loads, an ideal 20 uA) with a 5 ps step, unless named.

### 6.1 The tail current from the operating point

The vco bench and the ISF bench start from the operating point with en high, so the one-shot does not fire there. The next table gives the mean over 270 to 300 ns of a start from the operating point.

| Gate | Swing | Tail current | ibf less ib |
|---|---|---|---|
| ib, as built | 0.866 V | 2.216 mA | 0 |
| 2 MOhm and 1 pF MIM | 0.901 V | 2.373 mA (+7.1 %) | +8.0 mV |
| 2 MOhm and an ideal 10 pF | 0.871 V | 2.245 mA (+1.3 %) | +1.5 mV |
| 500 kOhm and 5 pF MIM | 0.879 V | 2.280 mA (+2.9 %) | +3.3 mV |
| 200 kOhm and 10 pF MIM, with the replica start | 0.872 V | 2.251 mA (+1.6 %) | +1.8 mV |

The gate's offset appears within the first 10 ns, as the oscillation starts, and it does not decay measurably in 300 ns. It scales as the inverse of the gate's total capacitance, which fits a step of about 15 fC onto a node of 1.07 pF of gate plus the filter's capacitor. The diode holds its own voltage at the value of the unfiltered VCO while oscillating, so the offset is the step, and the resistor would return it over R C (2.2 us here). A 10 pF capacitor is the smallest MIM that keeps the step near 2 % in the vco bench. It is larger than the 2 to 5 pF planned and takes about 6700 um^2.

### 6.2 Start from zero

The start from zero was simulated with uic, the ideal 20 uA and en high from the start. A switch across the resistor, as in section 2.1, had to charge 11 pF from the 20 uA, and with the 10 pF capacitor the tail reached only 0.04 mA at 100 ns and 1.67 mA at 300 ns. The next table compares the VCO without the filter with the filter and the replica start.

| Time after start | Swing, no filter | Tail, no filter | Swing, filter | Tail, filter |
|---|---|---|---|---|
| 10 to 20 ns | 0.745 V | 1.20 mA | 0.000 V | 0.03 mA |
| 20 to 30 ns | 0.825 V | 1.93 mA | 0.000 V | 0.42 mA |
| 40 to 50 ns | 0.862 V | 2.18 mA | 0.829 V | 1.94 mA |
| 70 to 80 ns | 0.866 V | 2.214 mA | 0.864 V | 2.211 mA |
| 80 to 90 ns | 0.866 V | 2.217 mA | 0.864 V | 2.213 mA |
| 100 to 110 ns | 0.866 V | 2.217 mA | 0.864 V | 2.215 mA |
| 800 to 810 ns | not run | not run | 0.864 V | 2.215 mA |
| 960 to 970 ns, after the one-shot | not run | not run | 0.842 V | 2.120 mA |
| 1070 to 1100 ns | not run | not run | 0.843 V | 2.122 mA |

With the replica, swing and tail are within 1 % of the one-shot's settled values from 70 ns on, and while the one-shot lasts ibf stays within 0.03 mV of ib, so the tail current is that of the VCO without the filter. The release of the one-shot at about 930 ns is not clean. Without the inverters the switches opened over hundreds of nanoseconds, the two 8x copies parted, and ibf rose by 22 mV by 1.8 us. With the inverters alone, ibf stepped up by 8 mV at the release (tail +7.2 %), which fits the charge that the PMOS diode's gate node takes as it rises slowly to its off voltage, all of it delivered to ibf by the mirror. A pull-up on that node (xmbu) turns the mirror off on the switches' edge, and its strength sets the step: 5 mV down (tail -4.3 %) at 2 um / 0.13 um, 3 mV up (+2.7 %) at 1 um / 0.5 um, and 1.0 mV up (+0.9 %, 2.235 mA over 970 to 1000 ns) at the 1.3 um / 0.3 um drawn. That is a balance of two charges tuned at tt only. The step decays through the resistor with 2.2 us. The rows of the table after the one-shot are from the 2 um / 0.13 um pull-up.

### 6.3 vco bench at tt

The vco bench was run on three versions of the fast start, the last with the 2 um / 0.13 um pull-up, and not again on the 1.3 um / 0.3 um drawn, which holds the same off state. Its deck starts from the operating point, where the fast start is off, so the versions differ there only in how their off devices sit. The next table compares them with the VCO without the filter.

| Figure | No filter (section 3) | Switches on the one-shot | Switches on the inverters | With the pull-up |
|---|---|---|---|---|
| Output range | 1.867 to 2.104 GHz | 1.866 to 2.102 GHz | 1.866 to 2.102 GHz | 1.866 to 2.102 GHz |
| Least band overlap | 45.1 % | 44.50 % | 44.53 % | 44.55 % |
| Gain | 239 MHz/V | 235.8 MHz/V | 235.8 MHz/V | 236.0 MHz/V |
| Swing | 0.80 V | 0.809 V | 0.809 V | 0.808 V |
| Tail current | 2.23 mA | 2.2655 mA | 2.2656 mA | 2.2624 mA |
| Power | 2.90 mW | 2.945 mW | 2.945 mW | 2.942 mW |
| CPU, wall time | 514.4 s, 267.4 s | 584.6 s, 301.9 s | 408.5 s, 209.8 s | 395.2 s, 202.5 s |

With the pull-up the tail current and power are 1.5 % high, from the step of section 6.1, and the gain 1.3 % low. Without it the off PMOS diode's gate floated at 1.107 V, and the mirror leaked about 0.8 nA into ibf, which moved the tail current by 0.14 %.

### 6.4 ISF bench at tt

The ISF bench was run once in full on the filter with the switches on the one-shot (build/bench/isf/tt-filter). Its `.noise` deck carries the resistor and capacitor in every copy of the mirror, the ideal-fed and the bias-fed alike, and leaves out the fast start, which is off. The next table compares it with the run with the bias block on the VCO without the filter (build/bench/isf/tt-bias).

| Figure at tt | No filter | Filter |
|---|---|---|
| Lock point | band 5, 0.6817 V, 4.0667 GHz | band 5, 0.7003 V, 4.0666 GHz |
| Swing | 0.868 V | 0.875 V |
| Gamma_rms, Gamma_dc of outp | 0.498, 0.206 | 0.490, 0.177 |
| Gamma_rms, Gamma_dc of the tail | 0.507, 0.447 | 0.545, 0.492 |
| Slow growth, outp and tail | +0.170, +0.202 | +0.048, +0.033 |
| Tail and mirror flicker at 1 MHz, mean over the cycle | 1.06e-19 A^2/Hz | 7.6e-21 A^2/Hz |
| Bias block at the tail's drain at 1 MHz | 6.3e-19 A^2/Hz | 2.1e-21 A^2/Hz |
| L(1 MHz), L(10 MHz), 4 ns response | -88.2, -112.0 dBc/Hz | -105.7, -135.5 dBc/Hz |
| L(1 MHz), L(10 MHz), with the slow response | -84.9, -108.8 dBc/Hz | -105.3, -135.5 dBc/Hz |
| The same with an ideal 20 uA | -93.4, -118.5 dBc/Hz | -106.2, -135.6 dBc/Hz |
| Share of the bias block at 1 MHz, 10 MHz | 85.6 %, 89.2 % | 19.5 %, 1.0 % |
| Share of the tail and its mirror at 1 MHz | 14.4 % | 74.9 % |
| CPU, wall time | 353.9 s, 259.7 s | 353.0 s, 263.7 s |

The tail and its mirror still give three quarters of L at 1 MHz, and most of it is now the resistor's thermal noise through the filter (about 6.9e-21 A^2/Hz at the tail's drain by hand, against 7.0e-22 A^2/Hz for the tail devices alone). At a given capacitor that noise falls as 1 / R, so a larger resistor is the next step, at the cost of a slower return of the step of section 6.1. The lock point moved by 19 mV of vtune because the tail current is 1.6 % higher, and the slow growth fell to a quarter, which was not examined.

In the kick run the frequency fell steadily, from 4.0665 GHz at 60 ns to 4.0623 GHz at 320 ns, and ibf rose by about 0.8 mV in each 100 ns, where the bench reports drifts of -0.9 to -18 mrad/ns against 0.1 to 0.65 before. The same deck without kicks gave that rise at the bench's 2 ps step and none at 5 ps (ibf within 0.05 mV over 300 ns), so it is either a numerical charge error on the new high-impedance node or a real effect that 5 ps does not resolve. The bench fits out a straight drift before each kick, but its ISF on the filter carries this doubt.

## 7. Runs and CPU

Every run was on the schematic, at tt unless named. The CPU is the simulators' user and system time.

| Run | Folder | CPU |
|---|---|---|
| ISF bench, VCO as built | build/bench/isf/tt-unmended | 307.5 s |
| `.noise` of the tail for the eleven attempts of section 2 | outside the project | about 3 s each |
| Start from zero, as built, filter with each one-shot, longer devices (300 ns each) | outside the project | not recorded |
| Start from the operating point, filter (400 ns) | outside the project | not recorded |
| vco bench, filter | build/signoff/synth.sim.vco.filter | 610.5 s |
| vco bench, longer devices | build/signoff/synth.sim.vco | 514.4 s |
| ISF bench, longer devices | build/bench/isf/tt | 317.9 s |
| ISF bench, longer devices, slow and fast | build/bench/isf/slow and fast | 349.8 s, 283.2 s |
| ISF bench with the bias block | build/bench/isf/tt-bias | 353.9 s |
| `.noise` of BIAS alone, split by device | outside the project | not recorded |
| `.noise` deck of the ISF bench for BIAS as built and the eight attempts of section 5.2 | outside the project | 3.4 to 5.6 s each |
| Bias deck of the gate bench, BIAS as built and each attempt, three corners | outside the project | 1.5 to 2.9 s each |
| Starts from the operating point of section 6.1 (300 ns, 5 ps) | outside the project | 69.8 to 82.8 s each, the first three not recorded |
| Start from zero, no filter and the switch across the resistor (300 ns) | outside the project | 69.7 s, 57.3 s |
| Start from zero, replica with PMOS of 16, 11.4 and 12.4 um (400 ns) | outside the project | 87.3 s, 94.6 s, 96.8 s |
| Start from zero, switches on the one-shot (1.8 us) | outside the project | 497.0 s |
| Start from zero, switches on the inverters (1.3 us) | outside the project | 308.4 s |
| Start from zero, pull-up of 2 um / 0.13 um (1.1 us) | outside the project | 223.0 s |
| Start from zero, pull-up of 1 um / 0.5 um (1.05 us) | outside the project | 219.5 s |
| Start from zero, pull-up of 1.3 um / 0.3 um (1 us) | outside the project | 237.9 s |
| Operating-point start at the ISF's lock point, 2 ps and 5 ps (300 ns) | outside the project | 171.1 s, 75.6 s |
| ISF bench, filter, switches on the one-shot | build/bench/isf/tt-filter | 353.0 s |
| vco bench, filter, switches on the one-shot | build/signoff/synth.sim.vco.unbuffered | 584.6 s |
| vco bench, filter, switches on the inverters | build/signoff/synth.sim.vco.buffered | 408.5 s |
| vco bench, filter with the pull-up | build/signoff/synth.sim.vco | 395.2 s |

## 8. Not done

- The vco bench on the VCO as built was not run again here, and the comparison uses the clean-clone run's figures.
- The loop bench, the bands, divider and iq benches and every fault were not run on the mended VCO. Its start from zero was checked only in the isf bench's deck with an ideal 20 uA, not with the bias block.
- The filter of section 2.1 was judged by its `.noise` estimate, its starts and the vco bench at tt, and the full ISF bench was not run on it. The longer devices were run in the ISF bench at all three corners, and in the vco bench at tt only.
- The bias block's noise was estimated at tt only. The attempts of section 5.2 were run in the `.noise` deck and the bias deck, and not in the ISF bench or the gate bench in full.
- A low-pass on BIAS's output gates with a fast-start path, a filter on the VCO's own copy of the 20 uA, and a beta multiplier with less loop gain (a larger ratio than 4 with the resistor raised to match) were not tried.
- The filter of section 6 was run at tt only. The replica's balance rests on the PMOS diode placing its drain at the diode's voltage, which moves with the corner, and slow and fast were not run.
- The release step of the one-shot (section 6.2) is balanced at tt only, by the pull-up's size. A release that keeps the two 8x copies balanced to a few femtocoulombs, or a bypass of the resistor that outlasts the replica, was not tried.
- The start from zero was simulated with an ideal 20 uA and en high from the start, not with the bias block, the sequencer or the loop bench's supply ramp. The loop, coldstart, bands, divider, iq and model benches and every fault were not run on the filter.
- The ISF bench ran on the filter before the inverters and the pull-up were added. Both sit at a fixed level in its decks, where the fast start is off, and it was not run again.
- The rise of the filtered gate at a 2 ps step (section 6.4) was not resolved with a finer step.
- The layout's area record was not regenerated for the new devices.
