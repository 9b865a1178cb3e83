# Varactor Q in the kit's RF model

An sg13_lv_nmos with rfmode=1, w=48u l=0.5u ng=24, used as a MOS capacitor, showed
a Q of 2.5 to 4 at 4 GHz in an AC run, against 260 to 1100 with rfmode=0. The
RF parameter set adds a gate resistance offset (rgo, 40 Ohm) to every instance
and a bulk network scaled by ng/w. With that varactor the swing fell to 0.63 V at
the bottom of the window in band 0 (2.05 mA tail).

Fix: the varactor is 25 parallel single-finger devices of w=4u l=0.3u (m=25),
which divides the per-instance resistance. The small-signal Q is 15 at the bottom
of the window, 14 near the middle and 65 at the top. The swing at the same point
rose to 0.72 V with the same tail current. L 0.3 gives a smaller Cmax/Cmin ratio
(3.1 against 4.2 at L 0.5), which the larger gate area makes up.
