# Loop: the whole transistor deck is too slow for sign-off

The first whole-loop decks cost about 4 s of CPU per simulated ns while the
oscillator started and 8.4 to 9 s per ns once every block switched (pre-run of
150 ns, 22 minutes). Device evaluation took 24 of 27 s in a profiled 5 ns
window (rusage): about 720 PSP transistors and the kit's resistors, each an
OSDI device, at about 3 Newton iterations per 4.5 ps step. KLU and bypass gave
nothing. A 1.1 us run is therefore about 3 hours, far past the 30 minutes of
design review DR-10.

Fix: sign-off uses the two runs that the specification allows in place of the
whole loop: a settling run with the oscillator and dividers behavioural and
fitted to the vco bench at that corner, and ten reference cycles on
transistors alone. The 1.1 us whole-transistor run stays as make loop, and its
result is recorded in doc/runs.
