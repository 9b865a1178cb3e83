# Loop: VCO fit disagreed with the vco bench

The first VCO fit for the settling run read 4.0515 GHz at 0.600 V in band 5,
where the vco bench read 4.0581 GHz at 0.597 V. The fit stepped vtune by
0.2 V with the bench's 11 ns settling, and the varactor's bias network had not
settled after such a step.

Fix: the fit runs the vco bench's own schedule for the one band (same window,
points and settling). A difference of about 18 mV in the lock point remains
between a band run in rising order (the fit) and in falling order (band 5 in
the full table), which is the bench's settling lag and is recorded here.
