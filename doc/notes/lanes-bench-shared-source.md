# Lanes bench: shared source resistors skewed the bare buffers

## 1. What failed

The bare C2C pair first hung on the same 500 Ohm source resistors as the
gate. Its two buffers then gave 49.4 % and 50.2 %, although they are the same
circuit on opposite inputs.

## 2. Cause

The gate's clock amplifier loads inp and inn unequally (its output node
swings rail to rail, its diode node does not), so the shared nodes carried
an unbalanced clock.

## 3. Fix

The bare pair now has its own 500 Ohm resistors from the same ideal source,
and both buffers read the same duty cycle at tt. The gate's unequal input load stays and
is listed as open in the lane report.
