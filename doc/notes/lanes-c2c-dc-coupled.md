# C2C: fully DC-coupled buffers missed the duty cycle

## 1. What failed

Three fully DC-coupled buffers were tried at 2.05 GHz.

| Input stage | Second stage | Duty cycle |
|---|---|---|
| Two mirror-loaded pairs of opposite sense | Inverters and keepers | 57 % at tt |
| Same pairs | PMOS common-source stages on copied bias | 44 % to 48 % at tt |
| Resistor-loaded pair, rppd loads and tail | Inverters and keepers | 58 % to 89 % over the corners |

## 2. Cause

In each case the point where the first stage's output crosses the next
inverter's trip point is not the point where the input pair is balanced. A
mirror-loaded output is not centred on that trip point, a PMOS stage with a
current-source load rises fast and falls slowly, and a resistor-loaded
pair's common mode moves against the trip point over the corners. The error
had the same sign on both sides, so the keepers could not average it out.

## 3. Fix

The self-biased AC-coupled input was kept, because it centres each side on
its own trip point. The DC level is added by a separate DC path (see the
rest-state note).
