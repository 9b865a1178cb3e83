# Crossings of the supply, temperature and passive ranges

The synthesizer is signed off at three corners: tt (1.2 V, 27 C), slow (ss,
1.14 V, 125 C, resistors, MIM and HBT at wcs) and fast (ff, 1.26 V, -40 C,
all at bcs). The specification's ranges (1.2 V +- 5 %, -40 to 125 C, and the
kit's own passive corners) also allow crossings that these three do not cover.
Each block's shortest bench is run once at each crossing, outside CI, by
`make crossings`.

## 1. Corners

The four crossings are listed in the table below. The HBT corner follows the
transistors, and the fast, hot crossing keeps the fast corner's passives.

| Corner        | MOS | vdd, V | Temp, C | res | cap | hbt | Crossing                          |
|---------------|-----|--------|---------|-----|-----|-----|-----------------------------------|
| slow_cold     | ss  | 1.14   | -40     | wcs | wcs | wcs | slow process and cold             |
| fast_hot      | ff  | 1.14   | 125     | bcs | bcs | bcs | fast process, hot, low supply     |
| slow_fast_rc  | ss  | 1.14   | 125     | bcs | bcs | wcs | slow transistors, fast passives   |
| fast_slow_rc  | ff  | 1.26   | -40     | wcs | wcs | bcs | fast transistors, slow passives   |

## 2. Runs

`make crossings` runs `signoff sim benches/crossings.toml BENCH --corner
CORNER` for the vco, divider, dtc, mmd, pump, gate and bbdecision benches,
two at a time, and writes doc/runs/crossings_CORNER.txt, one file a corner,
with every printed figure, the bench's own log and its exit status. A bench
that stops is recorded with its error line and the next one goes on. The
configuration includes the synthesizer's sign-off configuration, so the cells,
benches and rows are the same and each row is judged at the crossing with the
locked limits. It only adds the four corners and the bbdecision bench. The
divider is simulated from its extracted layout (parasitics c), every other
block from its schematic.

A bench that keeps a table per sign-off corner reads, at a crossing, the
entry of the sign-off corner with the same transistor process (the pump
bench's DTC gain preset). The DTC bench's code-change times at the crossings
are estimates scaled from the sign-off corners, and the bench fails if an
output edge falls outside its window.

## 3. Results

The table below gives each bench's key figures at each crossing, from the
runs of commit 0dd9fef (records in doc/runs). The rows named beside each
bench are judged by signoff sim, and "met" means that every one of them held.

| Bench (rows)                    | Figure                         | slow_cold  | fast_hot   | slow_fast_rc | fast_slow_rc |
|---------------------------------|--------------------------------|------------|------------|--------------|--------------|
| vco (output_low, output_high, band_overlap) | Output range, GHz  | 1.852 to 2.100 | 1.886 to 2.105 | 1.942 to 2.184 | 1.794 to 2.027 |
|                                 | Least band overlap, %          | 30.6       | 46.6       | 47.3         | 43.8 |
|                                 | Rows                           | met        | met        | met          | output_high missed |
| divider (divider_sensitivity, detector_threshold) | sense_ratio  | 0.030      | 0.098      | 0.064        | 0.030        |
|                                 | detect_ratio                   | 8.35       | 4.89       | 5.73         | 10.27        |
|                                 | f_SO, GHz                      | 1.931      | none       | none         | 1.928        |
|                                 | Rows                           | met        | met        | met          | met          |
| dtc (dtc_span)                  | Span, ps                       | 1745       | 860        | 1416 | 791 |
|                                 | INL after a linear fit, ps     | 1.82       | 0.42       | 1.04  | 0.55  |
|                                 | Rows                           | met        | met        | met | met |
| mmd (mmd_count)                 | Count errors over 90 cycles    | 0          | 0          | 0            | 0            |
|                                 | Rows                           | met        | met        | met     | met     |
| pump (reference_spur, wide_flag_held, wide_flag_quiet_in_lock, reference_loss_step, release_step) | Reference spur, dBc | -72.7 | -72.6 | -67.5 | stopped, no band reaches the lock point |
|                                 | vtune step on a reference loss, mV | 14.7   | 12.5       | 18.3     | none     |
|                                 | Dummy node against vtune from 80 ns, mV | -504 | 35 | 20 | none |
|                                 | Rows                           | met        | met        | met | 5 rows not measured, so they fail |
| gate (gate_runts)               | Runt pulses                    | not measured, runt deck stopped | 0 | 0 | 0 |
|                                 | Lane duty cycle, worst, %      | 46.98      | 50.77      | 54.19       | 49.09       |
|                                 | BIAS current, uA               | not measured | 32.0     | 29.9        | 15.3        |
|                                 | Rows                           | gate_runts fails | met  | met     | met     |
| bbdecision (none)               | Decision code / hysteresis, ps | 65 / 33    | 78 / 23    | 83 / 34       | 56 / 17       |

## 4. Findings

One row was missed and six had no value. The VCO's top band stops at
2.0266 GHz with fast transistors and slow passives, against the row
output_high (at least 2.05 GHz). At the same crossing the pump bench stops
because no band reaches the lock point (4.0625 GHz) inside the tuning window,
so its five rows have no value. The gate bench's runt deck stopped at the
slow, cold crossing, so gate_runts has no value there. The table
below lists every case where a block stopped, missed a row or moved far from
the sign-off corners, with the note that gives its cause.

| Case | Crossing | Row | Status | Note |
|------|----------|-----|--------|------|
| VCO top band reaches 2.0266 GHz | fast_slow_rc | output_high missed | Open, design change proposed | VCO range with fast transistors and slow passives |
| Pump bench stops, no band reaches 4.0625 GHz | fast_slow_rc | five pump rows not measured | Follows the VCO range | VCO range with fast transistors and slow passives |
| Divider does not self-oscillate (10 mV and 49 mV left without input) | fast_hot, slow_fast_rc | divider_sensitivity, detector_threshold met | Not a fault, the bench now prints fso_swing_mv and goes on | Divider without self-oscillation at two crossings |
| Gate bench's runt deck finds no operating point | slow_cold | gate_runts not measured, so it fails | Closed: the deck forced the divider apart with .ic; a kick replaced it, and the runt deck counts 0 on the present gate | Gate bench at the slow, cold crossing |
| Pump dummy node trails vtune by 504 mV near 80 ns after power-up | slow_cold | none, every pump row met | Open, settles within 6 mV before the preset ends | Pump dummy node after power-up at the slow, cold crossing |
| Worst lane duty cycle 46.98 % | slow_cold | none locked | 49.57 % on the present gate | Gate bench at the slow, cold crossing |
| Lowest output 1.9423 GHz against 1.95 GHz | slow_fast_rc | output_low met by 7.7 MHz | Met with a thin margin | VCO range with fast transistors and slow passives |
| BIAS gives 32.0 uA against 19.1 to 23.0 uA at the sign-off corners | fast_hot | none | Observed only | none |

The block benches feed their blocks from 20 uA sources, so the higher BIAS
current at fast_hot reaches only the loop's own decks, which were not run at
the crossings. The bang-bang
decision point moves to code 65 at slow_cold and code 78 at fast_hot, against
68 to 71 at the sign-off corners, and stays inside the trim range.

## 5. Runs and their design

The first pass of make crossings was stopped at its time limit after 22 of
its 28 runs. The remaining six (mmd, gate and bbdecision at slow_fast_rc and
fast_slow_rc) were then run by the same make rules from the same run folder,
and doc/runs holds all 28. A bench took 194 to 652 s of wall time on one
core, and the 28 runs take about 85 minutes on two cores.

Every run is of commit 0dd9fef. OUT_GATE has since been given mirror-image
outputs, which loads each divider output with one more clock-pair gate, so
the gate and divider figures above are of the earlier gate. The worst lane
duty cycle at slow_fast_rc (54.19 %) and slow_cold (46.98 %) was measured on
that earlier gate, whose unequal outputs also set the lane duty at the
sign-off corners. The crossings have not been rerun on the new gate.
