# Model: a reference that starts late read as a lost one

Two of sixteen model cold starts at F = 16384, with the reference phase at
0.5 and 1.0 ns, counted three invariant 2 failures each with the reference
present throughout (coldstart_tb, model, typical defaults). The testbench set
the reference's phase at time 0 after the source had already scheduled its
first edge, so the first pulse lasted 0.5 ns. The check of invariant 2 took
1.5 times its period estimate, then still made of that short interval, as
the limit for a missing edge, saw one missing, and held the codes and vtune
against the cold start's own preset.

Fix: the source takes its first edge after one delta, so a phase set at
time 0 holds from the first edge, and a missing edge is judged only after
32 reference edges have given a steady period. The sixteen phases (0 to
7.5 ns in steps of 0.5 ns) then locked between 11.280 and 11.288 us from the
release of rst_n with no invariant failure and no drop of lock in the 2 us
after it.
