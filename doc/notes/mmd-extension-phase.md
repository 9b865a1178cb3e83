# MMD: phase of the extension cell after a run of 15

A cycle-level model of the chain was checked before the transistor netlist was
written. With the fourth cell simply bypassed by forcing the modulus input of
cell 3 high, a 15 followed by 16 came out as 8 or 23, depending on how many
15s had gone before. The bypassed cell kept toggling, so its phase at the end
of a run of 15 was arbitrary.

Two changes were needed. Cell 4 is held at zero while the extension is active,
so it always restarts from the same state. The extension bit is registered
(extr) at the rising edge of m3, the point at which cell 3 reads p2. With mod15
used directly, the release had to come before the fin edge of cell 4 that
follows out by one or two input periods, which the logic cannot meet. The model
then passed every sequence for control changes from 1 to 12 input periods after
out.
