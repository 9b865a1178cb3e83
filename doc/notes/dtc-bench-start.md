# DTC bench: start-up state of the floating bottom plates

With the input low at the operating point, every loaded node starts high and every off unit's
bottom plate sits at 0 V. The first falling edge then pulls those plates about 1 V below ground,
the off switches conduct and the first edges come out 300 ps late, recovering over many cycles.
The stimulus now starts with the input high (loaded nodes low), which is the state the line is
in whenever the code changes, and two warm-up cycles precede the sweep.
