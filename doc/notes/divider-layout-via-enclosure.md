# Divider layout: via endcaps and small pads

The first DRC run of the divider layout also failed on via enclosure and metal
area.

| Rule          | Where                                   | Cause                                                   |
|---------------|-----------------------------------------|---------------------------------------------------------|
| M3.c1         | ends of the Metal3 drain straps         | the strap stopped 0.005 um past the last Via2           |
| M2.c1, V2.c1  | corners of the ground rail              | Metal2 existed only under the via array                 |
| M2.d          | feed resistor taps, bias diode pads     | isolated Metal2 pads under 0.144 um2                    |

Fix: the straps run 0.05 um past their end strips, the rail carries Metal2
along its whole length, every via stack starts with a 0.4 um Metal2 pad, and
the bias diode's lower gate pad and source strip are widened. DRC is clean
after the change.
