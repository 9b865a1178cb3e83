# Loop: start error 150 ps off

The first settling run was meant to start with clk_ref 100 ps ahead of clk_fb
and started 44 ps behind it. The reference was placed from its source edge,
but the PFD sees clk_ref after REF_RX, which delays it by about 150 ps at tt.

Fix: at the probe time the control script measures REF_RX's delay from the
last clk_ref edge and subtracts it when it sets the reference's phase.
