# C2C: weak keepers left the MMD's buffer to one half

## 1. What failed

Once the input coupling was made DC, the buffer on the divider's I outputs
(the MMD's feed) ran at 54.8 % duty cycle at fast, while the lane buffers ran
at 50.0 % (20 ns run, enable held high, 2.05 GHz, read from 17 ns, fast,
schematic).

## 2. Cause

The divider's outputs are far from symmetric in shape. Read at its own mean
each side is high for 53 % to 54 % of the period, and at the mid-swing for
58 % to 60 % (gate bench decks at tt and slow). The gate's outputs are within
about 1 % of 50 % either way. Each half of the buffer decides at a fixed trip
point, so one half switches early by about as much as the other switches late.
With keepers a quarter of the last gain stage the output followed the I half
alone.

## 3. Fix

The keepers are now three quarters of the last gain stage, so the output edge
falls between the two halves' crossings. The MMD's buffer then read 53.1 %
with keepers of half the stage and 52.0 % with three quarters (fast), and
51.5 % at slow, while the I lane stayed within 50.2 % to 51.5 %.
