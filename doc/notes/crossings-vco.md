# VCO range with fast transistors and slow passives

At ff, 1.26 V and -40 C with the resistors and MIM capacitors at wcs (corner
fast_slow_rc of make crossings, schematic, commit 0dd9fef) the VCO misses the
row output_high. The top band reaches 2.0266 GHz at the top of the tuning
window, against at least 2.05 GHz. The other two VCO rows hold.

The table below compares the output range (half the VCO frequency) at the
crossings that move the passives against the transistors.

| Corner        | MOS | MIM | Output range, GHz | Span, MHz | Row missed  |
|---------------|-----|-----|-------------------|-----------|-------------|
| fast (sign-off) | ff | bcs | 1.898 to 2.126    | 228       | none        |
| fast_slow_rc  | ff  | wcs | 1.794 to 2.027    | 233       | output_high |
| slow (sign-off) | ss | wcs | 1.843 to 2.095    | 252       | none        |
| slow_fast_rc  | ss  | bcs | 1.942 to 2.184    | 242       | none (output_low by 7.7 MHz) |

## 1. Cause

Every fixed capacitor of the tank is a MIM (the fixed 18.4 um square, the
varactor coupling capacitors and the three bank bits), so the MIM corner
moves every band the same way. From fast to fast_slow_rc the whole range
falls by about 4.7 %, which is the shift of roughly 10 % more tank
capacitance. The slow sign-off corner also has the MIM at wcs and still
reaches 2.095 GHz, so the transistors' share of the tank capacitance is
larger at ff, 1.26 V and -40 C than at ss, 1.14 V and 125 C. These runs do
not separate the two shares. The span of 233 to 242 MHz is wide enough, but
its centre moves by about 150 MHz between the two crossings.

## 2. Fix proposed

The range must span at least 1.95 GHz at slow_fast_rc and 2.05 GHz at
fast_slow_rc, which asks for about 250 MHz at fast_slow_rc where 233 MHz is
found, plus margin at both ends. Two changes would serve: a smaller fixed
MIM, which lifts every band, and a larger bank step, so that band 0 still
reaches below 1.95 GHz at slow_fast_rc, whose margin is only 7.7 MHz today.
A fourth bank bit would give the same span with the present step. Any of
these changes the VCO gain per band and the band overlap, so the vco, pump
and loop benches must be rerun at the three sign-off corners and at the four
crossings. No change was made.
