# Lanes: first-cut values that missed

The first cut of three blocks missed its target and was trimmed once.

| Block | First value | Result | Trim | Result after |
|---|---|---|---|---|
| BIAS | rppd 1 um x 17 um | 23.0 uA at tt | 1 um x 19 um | 19.9 uA |
| REF_RX | feedback 0.3 um / 0.6 um | 77 mV hysteresis | 0.45 um / 0.9 um | 108 mV |
| DRV | last stage 24 um / 48 um | 41.2 ps edge at slow | 28 um / 56 um | 39.1 ps at slow |
