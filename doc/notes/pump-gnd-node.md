# CP: internal node named gnd

The first charge pump netlist named the gate of the DN dummy switch `gnd`. ngspice treats
`gnd` as the global ground, so that gate and the NAND output driving it were tied to node 0
in every instance. The preset test read 0.985 V on out instead of vdd/2, which gave it away.
The four switch gates are now `gpout`, `gpdum`, `gnout` and `gndum`. Never use `gnd` as a
local node name in a subcircuit.
