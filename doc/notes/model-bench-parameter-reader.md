# Model bench: the model refused every parameter name holding an r

The first cold start on a parameter file written by the model bench stopped at
time 0 with nine bad lines out of 28 (amp_trip, amp_release, ref_rx_delay,
trim_delay, pfd_overlap, lf_r, vt_low_threshold, vt_high_threshold and
bias_start). Each name was cut at its first r, so the rest of the name was
read as a number (model run lock_0, tt parameters, Icarus Verilog 13.0).

Cause: the model's reader takes the characters of "\r" as one of its
separators. Icarus Verilog does not know that escape and reads it as the
letter r.

Fix: the reader compares the carriage return as the byte 8'd13. With that
change the same file read without error, and the cold start at F = 0 locked
after 11.29 us with no invariant failure (model run lock_0, tt parameters
from the model bench, schematic). The model check now also runs a file that
writes every scalar parameter at its default, names with an r among them,
and requires the same step response as a run without a file.
