* ==============================================================================
*  tspc_dff.sp          TSPC rising-edge flop, inverted output
* ==============================================================================
* qn holds the complement of d at the last rising clk edge. qn dips for a few
* tens of ps at a rising edge that keeps it high, so it never clocks another
* stage directly when that case occurs. s scales every width.
.subckt tspc_dff clk d qn vdd vss s=1

* ------------------------------------------------------------------------------
*  p latch
* ------------------------------------------------------------------------------
xmp1  a    d    vdd  vdd  sg13_lv_pmos w={1.2e-6*s} l=0.13u  $ two in series: x up within half a 2 GHz period
xmp2  x    clk  a    vdd  sg13_lv_pmos w={1.2e-6*s} l=0.13u  $ as xmp1
xmn1  x    d    vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ x down is not timed
cw_x  x    vss  0.8f                                   $ wire

* ------------------------------------------------------------------------------
*  precharged n stage
* ------------------------------------------------------------------------------
xmp3  y    clk  vdd  vdd  sg13_lv_pmos w={0.5e-6*s} l=0.13u  $ precharge in the low half period
xmn2  y    x    b    vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ fast y discharge keeps the qn dip short
xmn3  b    clk  vss  vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ as xmn2
cw_y  y    vss  0.6f                                   $ wire

* ------------------------------------------------------------------------------
*  n latch output
* ------------------------------------------------------------------------------
xmp4  qn   y    vdd  vdd  sg13_lv_pmos w={1.2e-6*s} l=0.13u  $ rising qn is the clk to q path
xmn4  qn   clk  c    vss  sg13_lv_nmos w={0.7e-6*s} l=0.13u  $ two in series, weaker than xmn2 and xmn3 to limit the dip
xmn5  c    y    vss  vss  sg13_lv_nmos w={0.7e-6*s} l=0.13u  $ as xmn4

.ends tspc_dff
