# Jitter budget in the model bench

## 1. Design

The model bench prints `jitter_ps` at each corner, and sign-off takes the worst
of the three. The figure is an estimate from simulated sensitivities and device
noise, never from a noiseless transient. At each corner the bench measures:

- the VCO's phase noise by source, from its impulse sensitivity function and
  the `.noise` of its devices and of BIAS at 16 bias points of the cycle (isf
  bench code, note on the VCO's phase noise);
- the noise of the pump, the filter resistor, REF_RX, the DTC at code 64,
  C2C_FB with the MMD, CML_DIV2 and one lane (OUT_GATE, C2C, DRV), each by
  `.noise` at its own bias point (jitter bench code, note on the jitter
  budget's loop part), with the pump at the lock point's vtune and on for the
  PFD overlap that the bench measures;
- the loop from its own parameters: the pump's UP and DN at vdd/2, the
  filter's admittance fit, the VCO gain of the lock band at the lock point
  from the band table, N = 32.5, and the 0.75 pF varactor load that the loop
  bench estimated.

Each source passes its own transfer to the output clock (VCO / 2) and is
integrated over 10 kHz to 30 MHz. The sources are independent and add in
power. The model's noiseless spur records add one deterministic term: the
band-limited rms of each record's output time error (Hann window, linear
trend removed), which holds the DTC's quantisation after error feedback and
the LMS's residue. The worst record of the fraction set is taken, and it is
printed apart from the device noise.

The VCO's runs start beside the block runs, and the loop sources run beside
the model's spur, lock and logic runs, so the bench's pool of four threads
takes them without a new serial step.

## 2. First figure and the mend

The first run at tt (`signoff sim`, run folder /work/runs/model2, VCO with
the longer tail mirror devices and no filter, schematic blocks, divider
extracted) gave 3.36 ps. The VCO gave 3.30 ps of it: BIAS 3.08 ps and the
tail mirror 1.19 ps. Every other source was under 0.27 ps, and the
deterministic term was 0.44 ps (F = -64). The three attempts at the VCO's
noise are recorded in the note on the VCO tail mirror's noise:

1. Diode and tail at L = 0.6 um (same W/L, 117 tail devices): 2 to 3 dB less
   at 1 MHz with an ideal reference, kept.
2. Eight changes inside BIAS (longer devices, lower PMOS W/L, a resistor to
   the output gates): none kept its current within 1 % and its start within
   20 ns at every corner, so BIAS is unchanged.
3. A 200 kOhm, 10 pF low-pass on the tail's gate with a replica fast start
   for about 0.93 us after the enable: L(1 MHz) at the VCO from -84.9 to
   -105.3 dBc/Hz at tt with BIAS's noise (isf bench, schematic), BIAS's share
   at 1 MHz from 85.6 to 19.5 %, the vco bench's tail current 1.5 % higher,
   kept.

## 3. Cost

In the first run the VCO's two transients took 553 and 267 s of CPU, against
about 190 and 95 s in the isf bench's own runs. Under sign-off the cells'
netlist holds the drawn divider's extraction, and at the kick run's 2 ps step
that deck costs about three times the schematic divider's. The kick and fit
decks now load the tank with the schematic CML_DIV2, and the figure says so.
The loop sources took 80 s of CPU.

## 4. Limits of the estimate

- The pump's switching edges around the overlap and the PFD's reset path are
  not simulated, and BB_FLOP, the reference source and the falling edges are
  left out.
- The DTC is taken at code 64 only.
- The VCO's slow response is read from one lone kick into each node.
- The varactor load is the loop bench's estimate at tt, used at every corner.
