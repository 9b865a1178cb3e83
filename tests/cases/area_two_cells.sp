* area test netlist: a scaled inner cell used twice
.subckt inner a b vss s=1
xm1 a b vss vss sg13_lv_nmos w={2e-6*s} l=0.13u ng=2 $ sized by s
xc1 a vss cap_cmim w=4u l=4u
.ends inner
.subckt outer a b vss
xfull a b vss inner
xhalf a b vss inner s=0.5
xr1 a b vss rppd w=0.5u
+ l=10u
xinv a b vdd vss sg13g2_inv_1
.ends outer
