# Divider layout: output load of the first drawing

The first drawing was DRC clean and LVS matched, but its extraction put about
69 fF of wiring on each output, 24 fF on ckp and ckn, 27 fF on md and sd and
56 fF on ml and sl, against the 3, 3, 2 and 2 fF that the schematic had assumed.
With the drawn cell in the synthesizer's configuration, the divider bench at tt
gave an f_SO of 1.51 GHz, and the detector trip (270 mV) fell below the
divider's worst minimum input (287 mV at 4.1 GHz), so the detector threshold
row failed.

| Figure (tt, extracted layout) | Schematic run of record | First drawing |
|-------------------------------|-------------------------|---------------|
| sense_ratio                   | 0.037                   | 0.325         |
| detect_ratio                  | 8.83                    | 0.94          |
| fso_ghz                       | 2.066                   | 1.508         |
| iq_error_deg                  | 0.18                    | 0.12          |

Most of the load was the devices' own source and drain metal. The generator
puts Metal1 and a Via1 column with Metal2 on every strip over its whole height,
so the output strips faced the tail strips on two layers 0.25 to 0.31 um apart
(19.8 fF from in to ml alone). The Metal3 straps crossed both halves of every
device. The full guard rings ran 0.16 um from the gate straps, and the gates of
the latch and drive pairs are outputs. The output tracks were 0.24 um wide at a
pitch of 0.46 um between ground tracks.

Fix:

- Half-height contacts (diffcov 50) with the Via1 run only at one end of each
  strip (top for the odd strips, bottom for the even ones), so the two nets no
  longer face each other on Metal2.
- The output or tail takes the odd strips, which are all inner ones.
- Metal3 straps 0.35 to 0.6 um tall at the strip ends, over their own strips
  only.
- One gate via per strap instead of a Metal3 line over every finger.
- Drive pair rings with side metal only, latch pair rings with side and top
  metal.
- Output tracks 0.2 um wide at a pitch of 0.7 um and cut to 29.5 um, with
  Metal4 trunks and Metal5 jumpers and clock tracks narrowed to 0.2 um.

The mirror images and equal track lengths are kept. Every drive gate stub
crosses all four output tracks, so I and Q still see equal stubs.

| Net (signoff extract, C only) | First drawing, fF | Now, fF |
|-------------------------------|-------------------|---------|
| ip, in, qp, qn                | 68.7 to 69.2      | 29.7 to 30.4 |
| ckp, ckn                      | 24.6, 24.4        | 19.0, 18.4   |
| md, sd                        | 27.2              | 10.0         |
| ml, sl                        | 55.8              | 19.3         |

The same layout with the first sizes gave an f_SO of 1.74 GHz at tt
(sense_ratio 0.149, detect_ratio 2.06, extracted layout, divider bench), so
the cell was resized as described in the note on the drawn divider's f_SO.
