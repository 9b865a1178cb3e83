# Model bench: about 25 minutes of CPU a corner, twice the aim

The model bench measures every block again at its corner, writes the model's
parameter file and runs the model. Its first complete runs took 1455 s of CPU
at tt, 1473 s at slow and 1511 s at fast, against an aim of about 12 minutes a
corner. Each part's share is listed below (model bench, schematic blocks,
private copy of the model with the reader fix of the parameter-reader note).
The runs shared the machine with other simulations.

| Part | What it runs | tt, s | slow, s | fast, s |
|---|---|---|---|---|
| vco | all bands at four vtune points, 0.3 V to vdd - 0.3 V | 154 | 155 | 141 |
| divider | sensitivity at 3.9, 4.0 and 4.1 GHz, f_SO, AMP_DET | 129 | 123 | 124 |
| dtc | DTC and BB_TRIM, every code, one edge each | 305 | 320 | 380 |
| pump | DC sweep and charge sweep | 27 | 29 | 40 |
| bbdecision | zero-charge skew and the flop's two thresholds | 216 | 202 | 195 |
| ref_rx, bias, mmd, filter | gate bench decks, a divide-by-16 run, an AC run | 54 | 46 | 49 |
| lock | three cold starts | 8 | 8 | 7 |
| spur | 19 fractions, 16384 cycles after 20 us each | 479 | 486 | 503 |
| logic bench | every scenario of the logic bench | 81 | 105 | 72 |

Cause: the spur record must be 16384 cycles long to resolve lines down to
38 kHz (model bench spur-record note), which makes 19 model runs of 151 us,
and the DTC and BB_TRIM sweeps run 130 cycles of 8 ns each at a 10 ps step.
These two parts are more than half of the time. Fewer vtune points would
lose the curvature of the band curves, and the divider's bisection already
resolves only 6 mV.

Not fixed. A shorter DTC sweep needs a period option in the dtc bench's
sweep, which the model bench does not own. Until then the bench needs a limit
of about 30 minutes a corner.
