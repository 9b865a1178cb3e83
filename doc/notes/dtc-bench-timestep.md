# DTC bench: time step on the edges

With a 20 ps maximum step the output edge had two or three points, because the PSP devices loaded
through OSDI do not shrink the step on a fast edge. The sweep showed the step size wandering by
+-0.4 ps with a period of about 13 codes, which is the time grid beating against the 8 ns cycle,
and tighter reltol or trtol did not help. A 5 ps step removed it (steps within 0.02 ps of a 2 ps
run). The bench uses 10 ps, whose steps agree with the 5 ps run within 0.07 ps while the absolute
delays move by 1 ps, at half the CPU time. Breakpoints from a dummy PWL source were tried for a
finer step on the edges only, but doubled the points and the CPU time.
