# Pump dummy node after power-up at the slow, cold crossing

At ss, 1.14 V and -40 C (corner slow_cold of make crossings, schematic, commit
0dd9fef) the pump bench meets every row, but its dummy node trails vtune by
504 mV at 80 ns after power-up (dummy_error_mv), against -41 mV at slow and
-13 mV at tt. The release run's waveform shows the dummy at 0.24 V at 20 ns,
pulled back to 0.06 V near 80 ns, then following vtune from about 120 ns.

The samples of that run are given in the table below (vtune is preset to
0.57 V).

| Time, ns | vtune, V | Dummy, V |
|----------|----------|----------|
| 20       | 0.568    | 0.241    |
| 50       | 0.569    | 0.279    |
| 80       | 0.569    | 0.064    |
| 120      | 0.570    | 0.526    |
| 160      | 0.570    | 0.560    |
| 200      | 0.570    | 0.564    |
| 1250     | 0.570    | 0.565    |

The pull towards ground near 80 ns matches the power-up race noted in the
pump schematic, where DN's sink starts before UP's source because the pb node
carries several pF of UP gates. The run did not save pb or the DN gate, so
this is the likely cause and has not been confirmed. The dummy is within 6 mV
of vtune by 200 ns, where the preset ends, so no row and no locked figure
moves (reference spur -72.7 dBc, release step -0.11 mV, loss step 14.7 mV).

A fix would keep the DN gate low until pb has settled, either by a longer RC
on the DN gate or by a start-up signal from BIAS, and must be checked at the
three sign-off corners because the DN delay at tt was set against the same
race. No change was made.
