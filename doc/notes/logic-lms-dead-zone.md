# Logic: the sign-sign LMS settles off the true gain at F = 655

tb_lms settles 0.38 % low at F = 655 with lms_step = 6, against the 0.25 % of
the fractional-spur budget. Longer runs and finer steps do not remove the
error, so it is not slow convergence. In a copy of tb_lms run for 60000 edges,
with the mean taken over the last 10000, the error at F = 655 was -0.33 % at
step 6 from both starts, +0.73 % and -0.12 % at step 7 and +0.80 % at step 8.
Both starts landing on the same gain to the last bit shows a dead zone. The
bench has no noise, and at a fraction this close to an integer the residue
moves by a fraction of a code each cycle, so the bang-bang sign follows the
code's rounding pattern more than the gain error.

A seeded Gaussian term added to the decision in the same copy shows what
noise does. At 0.005 input periods rms (about 2.5 ps) every case of the bench
settles within 0.2 % at steps 6 and 7, and F = 655 within 0.04 %. At 0.002
periods (about 1 ps, near the loop's own jitter estimate) F = 655 from the
start 20 % low still settles +0.37 % high at step 6 and +0.33 % at step 7. The copy is not kept, because its noise term is not a property
of the design. No fix has been made, and lms_accuracy stays open.
