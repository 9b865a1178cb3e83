# Lanes: runt pulses left at the slow corner

## 1. What failed

With the final gate and buffers, the runt sweep (2.05 GHz, 16 offsets each
way, pins loaded with 150 fF) counts none at tt but 11 at the slow corner.
In the run before the last trim (15 runt pulses) the gate's own differential
output showed no short pulse. The short pulses appeared at the buffer
outputs (123 ps to 133 ps at the I buffer) in the first cycles after each
opening, and about a quarter of the gated pulses never reached the pin.

## 2. Cause

At ss, 1.14 V and 125 C the gate's output swing falls to about 0.28 V peak
to peak per side and the buffer's three inverter stages gain little at
2 GHz. The buffer's DC path then no longer matches the AC path closely
enough, so the first cycles after a rest still start from a shifted bias.

## 3. Trials

Raising the gate's load resistors from 500 Ohm to 650 Ohm (0.5 V per side)
cut the count from 15 to 11 and kept tt at none, so it was kept. Smaller
switches and PMOS sources in the buffer's DC path, to unload its input
nodes, raised the count to 32 and were undone. The corner stays open. The
likely ways forward are a fully differential first stage with a DC-coupled
common-mode loop, or a gate that holds its outputs at their running mean
while closed together with a buffer that has real hysteresis.

## 4. With the divider's own drive

The bench drives the gate with a conservative source (1.0 V common mode,
0.4 V differential peak, 500 Ohm). With a drive like the divider's output
(0.925 V common mode, 0.55 V differential peak, 225 Ohm) the sweep counted
none at tt and 28 at the slow corner, so the lower common mode makes the
slow corner worse.

## Replaced

The AC-coupled C2C described here was replaced by a DC-coupled input with a level shift and a common-mode loop, which gives no runt at tt, slow or fast over 64 enable offsets each way (gate bench, schematic). The note on the C2C first pulse has the change.
