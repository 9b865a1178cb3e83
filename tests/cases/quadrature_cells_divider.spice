* The cells of bench quadrature
* cml_div2, extracted by Magic
.subckt cml_div2 inp inn ip in qp qn ib vdd vss
X0 ip inp vss vss sg13_lv_nmos w=2u l=0.13u
X1 in inn vss vss sg13_lv_nmos w=2u l=0.13u
.ends
