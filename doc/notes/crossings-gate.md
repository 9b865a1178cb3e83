# Gate bench at the slow, cold crossing

At ss, 1.14 V and -40 C (corner slow_cold of make crossings, commit 0dd9fef)
the gate bench stops in its runt deck, so the row gate_runts has no value
there and fails. The three lane decks of the same run finish, and give the
figures in the table below (schematic, with the drawn divider extracted). The
slow column is the datasheet's, from the last sign-off run.

| Figure                                   | slow   | slow_cold |
|------------------------------------------|--------|-----------|
| C2C_FB duty cycle, %                     | 49.45  | 48.47     |
| Lane duty cycle, worst of four lanes, %  | 51.40  | 46.98     |
| DRV edge into 150 fF, ps                 | 39.2   | 34.7      |
| Gate runt pulses                         | 0      | not measured |

## 1. Runt deck

ngspice finds no operating point for the runt deck. Gmin stepping reports a
singular matrix at the divider's bias filter node (xdiv.vbf), then gmin and
source stepping fail, and the transient operating point stops with a timestep
too small at the tank node tkp. The lane decks hold the same divider, tank
source and bias, and print the same singular-matrix warning, but converge. The
runt deck differs in its enable source, which starts low and rises at 12 ns,
so the gates and C2C stages start from another state.

The cause has not been found. It has not been shown whether the failure is a
convergence trap of the deck or a real second state of the circuit at the
cold, slow corner. The next steps are to run the runt deck's operating point
alone at slow_cold with the schematic divider and with the extracted one, and
then with a .nodeset taken from the lane deck's operating point. If the
schematic also fails, the C2C and gate bias at cold must be looked at before
the deck.

## 2. Lane duty cycle

The worst lane runs at 46.98 % at slow_cold, against the C2C's own 50 +- 1 %
target that is already listed as open at slow (51.40 %). No locked row judges
the duty cycle. The error changes sign between slow and slow_cold, so a fixed
trim cannot serve both, and a fix belongs with the open duty item.

## 3. Cause found later

The runt deck forced the divider's master apart with `.ic v(dip)=1.0
v(din)=0.8`, which ngspice enforces while it solves the transient's operating
point. At slow_cold that point was then not found. The deck's plain operating
point converged at once, and the same deck with the master tipped by a 50 fC
current kick at time zero starts as the steady decks do. The lanes bench now
uses the kick in every deck. On the present gate the runt deck runs at
slow_cold and counts 0 runts over 64 offsets each way, and the worst lane
runs at 49.57 % (make crossings-lanes, commit 3cefc11). The gate's own fault at
that crossing, which this bench could not show because it feeds the gate's
bias from an ideal 20 uA, is in the note on the lanes at slow and cold.
