# Model: LMS gain wandered at near-integer fractions with LMS_STEP 6

With LMS_STEP at its reset value of 6 the model's fractional spur reached
-38.4 dBc at F = -64 and -42.1 dBc at F = 64, against the specification's
-40 dBc, although the DTC table was exactly linear (spur_tb, 20 us of
settling and 4096 recorded cycles, model, typical defaults). Over one
residue period of 1024 cycles DTC_GAIN moved between 970 and 1006
sixteenths, where 981.6 cancels the residue, so the gain error swung by up to
2.5 %. Near an integer the residue tone lies inside the loop and the filtered
sign correlates weakly, so each step of 1/64 code is as likely to be wrong as
right and the gain takes a random walk.

With LMS_STEP 8 the same runs gave -51.2 dBc at F = -64 and -55.2 dBc at
F = 64, and the worst of the 19 fractions of the spur row was -49.1 dBc at
F = -1024 (model, typical defaults, linear DTC). With 10 the F = -64 line
fell to -58.6 dBc. The finer step is too slow to pull in the 10 % preset
error of design review DR-1, though. Started at 1079 at F = 256, the gain
reached 986 (0.5 % high) 36 us after the release with step 6, and only 1041
(6 % high, -21.6 dBc) with step 8. A step that starts coarse and shrinks once
the gain has settled would serve both, and is the logic's to choose. Until
then a model spur run is made with the step written explicitly (spur_tb
+step).
