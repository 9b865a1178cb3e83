# VCO swing run time in the divider bench

The first VCO swing run stepped all eight bands at three vtune levels with the
divider's real output stages (two OUT_GATE and two C2C) on the divider, and took
200 s of CPU at tt. The gate stages tripled the transistor count, and the tank
sees them only through the divider's clock devices.

Fix: the swing run uses vtune at mid window only (the nearest band centre is
within about 35 MHz of every target) and 26 fF lumped loads on the divider pins.
It takes 36 s, and the swings agree with the full run within 1 mV.
