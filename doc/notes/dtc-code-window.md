# DTC: window for the code change

The switches ground the bottom plates of the MIM units, so a code change is safe only while the
loaded nodes are low. A unit switched on while its node is high pulls its floating plate from
about 1 V to ground and kicks the node down by most of a volt, which can pass down the line as a
false edge. A unit switched off while its node is high leaves its plate at ground, and the next
falling edge drives the plate 1 V below ground, where the off switch conducts.

The MMD output is high for only 1.0 to 1.5 ns (slow corner, mmd bench waveform), while the DTC
needs up to 4 ns at slow for its largest code, so with the MMD pulse passed straight through the
falling edge would raise the first loaded nodes long before the code changes. A four-inverter
stretcher was added at the input. Its rising edge passes through strong devices (about 0.1 ns),
its falling edge through 0.15/1 um devices (2.7 ns at tt), so the line's nodes stay low until
3.7 ns after the input edge at tt (2.8 ns fast, 5.4 ns slow). The window between the output edge
for code 127 and that point is about 1.1 ns at every corner, into which the logic's clock-to-output
and the code wires must fit.
