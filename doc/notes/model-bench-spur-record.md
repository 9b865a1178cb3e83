# Model bench: an 8192-cycle record missed the largest line at F = 64

The first spur runs recorded 8192 reference cycles (65.5 us) after 20 us of
settling and took the largest line of a Blackman-Harris spectrum above five
bins, 76 kHz. At F = 64 this gave -41.6 dBc at 89.6 kHz (model run spur_64,
tt parameters from the model bench, noise-free). The spectrum's local maxima
showed the largest line at 43.9 kHz with 2.40 ps peak, which is -36.2 dBc,
below the record's resolution limit, and the reported line was its second
harmonic. The line does not sit on the residue's own frequency (122 kHz at
F = 64), and the DTC gain moved from 975 to 969 sixteenths of a code during
the record, so the line is the LMS's own wander at the reset LMS_STEP of 6.

Fix: the record is 16384 cycles (131 us), so lines down to 38 kHz are
resolved, and only local maxima of the spectrum count as lines, so the skirt
of the lobe around DC is never reported. The record costs about 25 s of CPU
per fraction. With this record the tt run gives -36.5 dBc at 46.7 kHz at
F = 64 and -37.8 dBc at F = -64 (model runs spur_64 and spur_-64, tt
parameters from the model bench, schematic blocks). A later tt run, on the
reworked LMS logic, put the worst line at -43.4 dBc, 122.1 kHz at F = -64,
which is the residue's own frequency (model run spur_-64).

Lines below 38 kHz are still not resolved, and the figure leaves them out.
The mean and the slope of the record are removed before the spectrum is
taken, so a slow drift does not raise the lines above the limit either.
