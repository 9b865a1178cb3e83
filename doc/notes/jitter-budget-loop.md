# Jitter budget: the loop and its sources at every corner

The jitter budget is built from the loop's open-loop gain and from the noise of
each source around it, simulated with .noise at the source's own bias point. The
pump, the filter resistor, REF_RX, the DTC, C2C_FB with the MMD, CML_DIV2 and
the I lane (OUT_GATE, C2C and DRV) are measured at tt, slow and fast. Every
figure is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The VCO is measured by the isf bench and is
carried here as a placeholder. Nothing here is wired into sign-off, and the
jitter row stays pending until the model bench prints it.

## 1. Loop

The open-loop gain is that of a charge-pump loop with the LF filter, whose C2
carries the VCO's varactor load as well. The PFD's half-period delay is kept,
as in the architecture's phase margin (architecture, section 4).

    Z(s)  = (R + 1/(s C1)) || 1/(s (C2 + Cvar))
    G(s)  = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * exp(-s T/2)

N is 32.5 from the VCO to the PFD, and the output clock is the VCO divided by
two, so a phase at the PFD reaches the output multiplied by N/2 = 16.25. The
rms jitter is the square root of the output phase PSD integrated over 10 kHz to
30 MHz, divided by 2 pi times the output frequency (2.03125 GHz).

The model bench builds the loop with `loop_from_parameters(parameters, kvco,
division)` in model/jitter_budget.py, from its own parameter names (pump_up,
pump_dn, lf_c1, lf_r, lf_c2, a single value each) with the VCO gain (Hz/V) and
division given by the caller. The delay is half a reference period, and the
varactor load is 0.75 pF, the loop bench's estimate, which no bench measures at
each corner (LOOP_BENCH_VARACTOR). With the architecture's own values (160 uA,
250 MHz/V, N = 32, no varactor) the same G(s) gives 2.00 MHz and 56.1 deg, the
architecture's 2 MHz and 56 deg, and a unit test holds that.

The hand run builds its loop from the datasheet's pump currents and VCO gain at
the corner (corner table) and from the filter's R, C1 and C2 fitted to its own
impedance in the same run. The loop figures are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Icp, mean of UP and DN, uA | 164.0 | 162.2 | 166.6 |
| Kvco, MHz/V | 242 | 236 | 252 |
| R, kOhm / C1, pF / C2, pF (fit) | 10.903 / 26.33 / 2.211 | 12.231 / 28.96 / 2.431 | 9.724 / 23.70 / 1.991 |
| Crossover, MHz | 1.879 | 1.949 | 1.844 |
| Phase margin with the half-period delay / without, deg | 51.9 / 54.7 | 51.0 / 53.8 | 51.3 / 54.0 |
| Closed-loop -3 dB bandwidth, MHz / peaking, dB | 3.215 / 2.18 | 3.363 / 1.95 | 3.114 / 2.54 |

## 2. Sources and their paths to the output

Each source is a `Source(name, kind, frequencies, psd)`, and its kind names the
unit of the density and its path to the output clock's phase. The kinds are
listed below, with G the open-loop gain, H = G/(1+G) and E = 1/(1+G).

| Kind | Density | Path to the output phase |
|---|---|---|
| reference_edge (REF_RX, DTC, C2C_FB, MMD) | Edge time before sampling, s2/Hz | Sampled at f_ref, times (2 pi f_ref)^2, through N/2 H |
| pump_current | Pump output current over a reference period, A2/Hz | 2 pi / Icp * N/2 H |
| resistor_voltage | Voltage in series with R, V2/Hz | 2 pi Kvco / s * C1 / (C1 + Cp + s R C1 Cp) / 2 * E, Cp = C2 + Cvar |
| divider_edge (CML_DIV2) | Edge time before sampling, s2/Hz | (2 pi f_out)^2 times: baseband through E, feedback folds through H, lane folds as they are |
| lane_edge (OUT_GATE, C2C, DRV) | Edge time before sampling, s2/Hz | Sampled at f_out, times (2 pi f_out)^2, outside the loop |
| vco_phase | Free-running phase at the output clock, rad2/Hz | E |

A density sampled once every 1/r is the sum over harmonics k of its value at
|f + k r|, up to the top of the .noise sweep (100 GHz).

**Divider.** The lanes and C2C_FB take the same edge of ip - in, so a slow
drift of that edge reaches the lanes directly and, through the feedback, moves
the VCO the other way by H. The sum is E, and the loop cancels the divider's
slow noise in band. The feedback samples the edge once a reference period, so
the white noise that it folds into the band goes round the loop through H as a
reference-side source would, and the lanes do not share it in band. The lanes
sample every edge and fold at f_out, outside the loop. The two folds are taken
as independent. Every 65th reference harmonic lies on a multiple of f_out,
which this leaves out.

**Lanes.** The lane path is outside the loop, so its edge noise passes to the
output unchanged. The figure is for one lane (I, rising edge).

`jitter_budget(loop, sources, vco_sources)` returns each source's rms jitter
(s), their root-sum-square total, and each source's output phase PSD on the
integration grid (10 kHz to 30 MHz, 4001 points) for a plot. The VCO sources
are given as output-referred phase PSDs in rad2/Hz.

## 3. Noise of each source

**Pump.** CP is fed from BIAS with vtune held at the lock point through a 0 V
source whose current is read by a unit transresistance. The pump's output
current noise is taken with UP and DN both on, as during the PFD reset overlap,
and with both off. In lock the pump is on for the overlap of each 8 ns period,
so the output current's PSD at f is the sum over harmonics k of |c_k|^2 S(|f + k
f_ref|), with c_k the window's Fourier coefficients, up to 100 GHz.

**Filter resistor.** The kit's rppd is an R3_CMC model with thermal and flicker
noise. The .noise output of LF alone matched 4kT Re(Z) from its own impedance to
within 0.1 % from 10 kHz to 100 MHz at every corner, so the budget uses the
simulated ratio times 4kTR on the fitted R. Its flicker term scales with the DC
current, and the filter's resistor carries none in lock.

**Edges.** Each node on the path of a rising edge is charged by a current I, and
the noise current of its driving devices, integrated over the time the node
takes to reach its crossing, moves the crossing. A transient gives each node's
crossing, its slope and the levels of the nodes around it. A .noise run then
holds the node at its crossing level, holds the nodes that drive it where they
stood, and reads the noise current S_i into the node and its current I. The
node's window is tau = (half swing) / slope, and its edge time density before
sampling is

    S_t(f) = S_i(f) * (tau sinc(f tau))^2 / I^2

so white noise gives a variance of S_i tau / (2 I^2) per edge, and slow noise
moves the delay by tau / I per ampere. The nodes of one path are summed as
independent. Holding a whole switching gate at its trip point would give a
stationary noise amplified by the gate's full DC gain, which the edge never
sees, so the noise is read node by node. The paths and their loads are listed
below.

| Block | Nodes | Drive | Loads |
|---|---|---|---|
| REF_RX | y, out | 50 ohm source, 200 ps edges, 1 pF pad | PFD flop clock, inverter, buf_4 (gate bench) |
| DTC | 26 nodes from stretch1 to out | Inverter from a 40 ps edge | BB_TRIM, BB flop clock, wires (dtc bench) |
| CML_DIV2 | ip - in | Tank at 0.73 V differential peak through 170 ohm, 4.0625 GHz | OUT_GATE I and Q, C2C_FB and its dummy, 16 fF routes (gate bench) |
| C2C_FB | ap, xp, mp, yp, out | Divider pins | Inverter and 8 fF (gate bench) |
| MMD | outn, out | 50 ohm source through inv_2 and inv_8, divide by 16 | inv_2 and 5 fF (mmd bench) |
| OUT_GATE, C2C, DRV | outp - outn, ap, xp, mp, yp, out, mid, out | Divider pins | C2C I and Ib on the gate, DRV on C2C, 150 fF pin (gate bench) |

Three cases need more than the plain method.

- A differential pair (ip - in, outp - outn) is held with both nodes at their
  common level at the crossing, and the noise and current are their
  difference. The window uses half the pair's differential swing.
- C2C's ap is driven from its input through the 120 fF bypass, which carries
  no DC current, so its noise is read as a voltage with the inputs held and
  divided by the slope (S_t = S_v / slope^2). ap follows its input and may
  cross up to 30 ps before the pair does.
- In the MMD only the retiming flop xrt and the output stage lie on the timed
  edge (clk to outn to out). The flop's precharged node y has no DC path while
  clk is high. At the operating point it sagged, and outn's current fell from
  129 uA to 36 uA at tt. The .noise deck therefore holds y where the transient
  left it, and carries xrt and the output stage alone, since held clk and m2
  cut the rest of the MMD off outn and out.

The chain (CML_DIV2, C2C_FB and the I lane) uses the drawn divider's
extraction (parasitics c), as the synthesizer's benches simulate it. A hand run
reads it where SIGNOFF_NETLIST names a cell netlist from signoff, here the cell
file of `signoff sim -j 1 signoff/synth.toml pwdet --corner tt`
(build/signoff/synth.sim.pwdet/spec/pwdet/tt/cells.spice, capacitance only, so
it serves every corner), and otherwise falls back to the schematic. The bench
prints which one it used. Every other block is its schematic. The drawn
divider's edge is slower than the schematic's (8.88 against 10.81 V/ns
differential at tt). A run of the chain alone on the schematic divider
(build/bench/jitter_schematic/tt) gave single-edge sigmas of 40.4, 162.0 and
223.0 fs for the divider, C2C_FB and the lane, against 44.2, 185.2 and 237.5 fs
with the extraction.

## 4. Bench

`measure_sources(title, workdir, vtune, overlap, codes=(64,), timer=None)` in
benches/meas/jitter.py runs every source at the corner of common's header (its
models, vdd and temperature) and returns `(sources, lines, filter)`: the list
of Sources in the order pump, filter resistor, REF_RX, DTC, C2C_FB and MMD,
CML_DIV2, lanes; the comment lines with each block's operating point and each
node's figures; and the filter's R, C1 and C2 fitted to its impedance. vtune is
the lock point (V) and overlap the PFD reset overlap (s). With more than one
DTC code, the DTC source is their mean and carries each code as a part.

`python3 -m meas.jitter` (from benches/) runs it at the current corner with
the hand-run inputs below and prints the figures. JITTER_DTC_CODES (for
example 0,64,127) sets the DTC codes.

| Input | tt | slow | fast | Source |
|---|---|---|---|---|
| vtune, V | 0.70 | 0.535 | 0.60 | Loop bench, as given below |
| PFD overlap, ps | 339 | 472 | 254 | Datasheet, corner table (pump bench) |
| Pump UP / DN, uA | 164.5 / 163.5 | 163.1 / 161.4 | 167.0 / 166.1 | Datasheet, corner table (pump bench at vdd/2) |
| Kvco, MHz/V | 242 | 236 | 252 | Datasheet (vco bench at mid window) |

At tt vtune lies between the VCO fit's 0.706 V and the whole deck's 0.685 V.
The slow and fast values are those of the loop bench's charge deck (note "Loop:
measured pump charge, overlap and filter in the model", 0.535 V being the
earlier slow lock point), and neither was taken from a frozen run of the whole
deck. The pump's noise moves little with vtune, but its current does: at slow
UP was 187.3 uA at 0.535 V from BIAS, against the pump bench's 163.1 uA at
vdd/2, and the loop keeps the pump bench's figure.

## 5. Figures

The contributions at the output clock are listed below (one hand run a corner,
CML_DIV2 extracted and every other block schematic, estimate). The DTC is at code
64 alone.

| Source | tt, ps | slow, ps | fast, ps |
|---|---|---|---|
| Pump, on for the PFD overlap | 0.2603 | 0.3434 | 0.2006 |
| Filter resistor (rppd) | 0.1136 | 0.1301 | 0.1015 |
| REF_RX | 0.0240 | 0.0384 | 0.0168 |
| DTC at code 64 | 0.2776 | 0.5494 | 0.1562 |
| C2C_FB and MMD | 0.0708 | 0.1299 | 0.0525 |
| CML_DIV2 | 0.0145 | 0.0224 | 0.0117 |
| OUT_GATE, C2C and DRV (one lane) | 0.0860 | 0.1297 | 0.0674 |
| Measured sources | 0.4135 | 0.6873 | 0.2875 |
| VCO, placeholder | 0.35 | 0.35 | 0.35 |
| Total with the placeholder | 0.5417 | 0.7713 | 0.4530 |

The VCO figure is the architecture's allocation for the VCO above the loop
bandwidth, carried only so that the total has its place. It must be replaced by
the isf bench's phase noise, passed as a vco_phase source.

The single-edge sigma of each path is listed below, from each node's white
noise (C2C's ap from its whole noise voltage) with the nodes taken as
independent. It shows where the noise sits before the loop shapes it.

| Path | tt, fs | slow, fs | fast, fs |
|---|---|---|---|
| REF_RX | 78.9 | 124.0 | 54.5 |
| DTC at code 64 | 699.4 | 1315.0 | 408.1 |
| CML_DIV2 | 44.2 | 67.8 | 35.6 |
| C2C_FB | 185.2 | 340.5 | 153.8 |
| MMD | 112.5 | 193.0 | 71.2 |
| Lane | 237.5 | 357.6 | 196.8 |

The DTC is the largest source at tt and slow, and the pump at fast. The two
together take 78 to 89 % of the measured variance. C2C_FB's input inverter (xp)
is its largest node at every corner, and it has the path's slowest slope after
ap.

## 6. Runs and CPU

The runs were `cd benches && SIGNOFF_CORNER=<corner> SIGNOFF_NETLIST=<the pwdet
cell file> python3 -m meas.jitter`, one after the other, with the kit's models
from the bench's own header. Each writes build/bench/jitter/<corner> and its
printout is kept there as stdout.txt. The earlier bench's run at tt, repeated
for this note with the schematic netlists, is in build/bench/jitter_before/tt.

The figures of the earlier sources agree to their printed digits, as listed
below. Both columns use the loop of datasheet section 3, which the earlier bench
used, applied to the saved sources. The filter resistor is on the fitted R
(10.903 kOhm) in the new bench, and on the datasheet's 10.9 kOhm it is 0.113644
ps as before.

| Source | Before, ps | After, ps |
|---|---|---|
| Pump | 0.260329 | 0.260329 |
| Filter resistor | 0.113644 | 0.113659 |
| REF_RX | 0.0240245 | 0.024024 |
| DTC at code 64 | 0.277603 | 0.277599 |
| Total of the four | 0.397904 | 0.397905 |

The simulator CPU of each part is listed below (the bench's own figures, one
thread, on a machine shared with other sessions).

| Part | Before, tt | tt | slow | fast |
|---|---|---|---|---|
| Pump | 2.7 | 1.0 | 1.2 | 1.3 |
| Filter | 0.3 | 0.3 | 0.2 | 0.3 |
| REF_RX | 4.9 | 4.6 | 4.2 | 6.2 |
| DTC | 52.6 | 24.5 | 18.3 | 22.3 |
| Chain (CML_DIV2, C2C_FB, lane) | | 35.4 | 34.9 | 42.6 |
| MMD | | 11.0 | 17.6 | 12.4 |
| Whole bench | 60.5 | 76.9 | 76.3 | 85.1 |
| Process, user time | 65.0 | 78.8 | 79.1 | 87.4 |

The cuts below keep every earlier figure. Their savings come from the times of
the deck files of the tt runs.

| Cut | Saved at tt | Shown by |
|---|---|---|
| One .noise deck a block: every node's hold is a noiseless resistor, 10 mOhm when held and 1 POhm when free, altered between analyses, so one circuit serves every row | DTC noise 30.5 s in 26 decks to 12.2 s in one; pump 2.7 to 1.0 s | The pump's on-state density agreed to 10 digits, and the table above |
| DTC: the first rising input edge, one period in, with the run stopped 4 ns after it (12 ns, from 20 ns) | DTC transient 22.2 to 12.4 s | Every node's delay, slope and driver level agreed with the second edge to 4 digits at code 64 (tt), and the table above |
| Chain transient: 12.5 ns, and the Q lanes after the Q gate and the Ib driver left out, since no measured node sees them | The whole gate bench set took 85 s for 20 ns and 55 s for 12.5 ns beside other runs, the reduced set 31 s | Both chain cuts against one 12.5 ns run of the whole set with one .noise deck of the whole chain (tt): every node's slope, current and density agreed to 4 digits, the gate's current and density to 0.02 % |
| Chain .noise: one deck a group (divider, C2C_FB, gate, lane) with that group's block and the loads on its sensed nodes | 45 s in one deck of the whole chain to 3.7 s | As above |
| MMD: the run stops at 10 ns and takes the first edge after 3 ns | Transient 33 s for 20 ns at 2 ps beside other runs, 10.8 s for 10 ns at 2.5 ps | The edge at 5.6 ns and the one a cycle later agreed to 5 digits at tt (2 ps), and the slopes of the 2.5 ps run lie within 0.2 % of the 2 ps run's |

The chain's transient is the largest part. It runs at 2.5 ps (200 steps an
output cycle) with the tank as the gate bench drives it. C2C's common-mode loop
is still settling at 12 ns, where the edges are taken. In a 20 ns run the
slopes of the divider and lane nodes came within 1 % of their final values by
11 ns, and C2C_FB's within 1 % but for yp, which is 2 % low at the edge taken
(17.9 against 18.3 V/ns). That moves yp's sigma by about 1 % and the path's by
less than 0.1 %. With the DTC at one code the bench took 76 to 85 s a corner
in these runs, within the 100 s aimed at, but the same decks took up to half as
long again when the machine was busier (section 8).

## 7. What is missing

- The VCO. The isf bench measures it separately, and its phase PSD is to be
  passed as a vco_phase source.
- The DTC at codes 0 and 127 at slow and fast. Each extra code costs 25 to
  35 s (a 12 ns transient and 26 noise rows). The bench takes them through
  codes or JITTER_DTC_CODES, and one run at tt with codes 0, 64 and 127 is
  given in section 8.
- The PFD and its reset path, BB_FLOP, and the reference source with its 50
  ohm resistor.
- The DTC's code quantisation after error feedback, which comes from the model.
- The Ib, Q and Qb lanes and the falling edges. One lane's rising edge stands
  for them.
- The noise of the held drivers' own bias feeds, for example the divider's
  10 kOhm feeds onto ckp and ckn, which the held clock nodes shunt.

The edge method takes the current at the crossing for the whole window and
treats nodes as independent, the DC currents leave out the Miller and bypass
currents that the edge sees, the pump's switching transitions around the
overlap are not simulated, and C2C's two halves meet in its keepers but only
the inp half is counted. Each figure is therefore a first-order estimate.

## 8. DTC at three codes

One run at tt took the DTC at codes 0, 64 and 127
(`JITTER_DTC_CODES=0,64,127`, run folder build/bench/jitter_codes/tt, the same
netlists as above). Its DTC figures are listed below, and every other source
gave the same figure as the single-code run.

| DTC code | Single-edge sigma, fs | Contribution, ps |
|---|---|---|
| 0 | 515.0 | 0.1776 |
| 64 | 699.4 | 0.2776 |
| 127 | 841.0 | 0.3476 |
| Mean of the three densities | | 0.2765 |

The mean lies within 0.4 % of code 64 alone, so at tt the mid code stands for
the sweep. The three codes took 90.9 s of simulator CPU for the DTC (39.7 s of
transients and 51.2 s for 78 noise rows), and the whole run 170.3 s, because
the machine was busier than in the single-code runs (the same chain decks took
53.0 s against 35.4 s). The bench therefore keeps code 64 unless asked. Slow
and fast were not run at three codes.
