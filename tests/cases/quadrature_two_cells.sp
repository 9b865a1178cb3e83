* two subcircuits in one file
.subckt cml_div2 inp inn ip in qp qn ib vdd vss
X0 ip inp vss vss sg13_lv_nmos w=2u l=0.13u
.ends cml_div2
.subckt spare_load a vss
C0 a vss 5f
.ends spare_load
