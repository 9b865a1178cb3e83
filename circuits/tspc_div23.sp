* ==============================================================================
*  tspc_div23.sp        TSPC divide-by-2/3 prescaler cell
* ==============================================================================
* fo is high for one fin period in every output cycle. An enb sampled low at
* the rising fin edge that ends that high period stretches the cycle to three
* fin periods. Neither flop output ever holds high across an edge, so neither
* shows the TSPC output dip. s scales every width, and the sizes noted are
* those at s = 1, which cell 1 uses at the input rate.
*
* The clocked PMOS of each input stage must sit next to its x node. At the
* supply end it let the stack's charge reach x while fin was high, and a
* swallowed cycle came out as a late fo pulse.
.subckt tspc_div23 fin enb fo vdd vss s=1

* ------------------------------------------------------------------------------
*  counter flop: q1 <= nor(q1, q2)
* ------------------------------------------------------------------------------
xmp11 a1   fo   vdd  vdd  sg13_lv_pmos w={2.2e-6*s} l=0.13u  $ three in series: x1 up within half a 2 GHz period
xmp12 b1   q2   a1   vdd  sg13_lv_pmos w={2.2e-6*s} l=0.13u  $ as xmp11
xmp13 x1   fin  b1   vdd  sg13_lv_pmos w={2.2e-6*s} l=0.13u  $ as xmp11
xmn11 x1   fo   vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ x1 down is not timed
xmn12 x1   q2   vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ as xmn11
cw_x1 x1   vss  0.8f                                   $ wire

xmp14 y1   fin  vdd  vdd  sg13_lv_pmos w={0.5e-6*s} l=0.13u  $ precharge in the low half period
xmn13 y1   x1   c1   vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ y1 fall starts the fo rise
xmn14 c1   fin  vss  vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ as xmn13
cw_y1 y1   vss  0.6f                                   $ wire

xmp15 fo   y1   vdd  vdd  sg13_lv_pmos w={3.0e-6*s} l=0.13u  $ drives the next cell's clock, about 18 fF with wire
xmn15 fo   fin  d1   vss  sg13_lv_nmos w={1.8e-6*s} l=0.13u  $ fo falls within one input period into that load
xmn16 d1   y1   vss  vss  sg13_lv_nmos w={1.8e-6*s} l=0.13u  $ as xmn15

* ------------------------------------------------------------------------------
*  swallow flop: q2 <= q1 and not enb
* ------------------------------------------------------------------------------
xmp21 a2   fob  vdd  vdd  sg13_lv_pmos w={2.0e-6*s} l=0.13u  $ three in series, as xmp11
xmp22 b2   enb  a2   vdd  sg13_lv_pmos w={2.0e-6*s} l=0.13u  $ as xmp21
xmp23 x2   fin  b2   vdd  sg13_lv_pmos w={2.0e-6*s} l=0.13u  $ as xmp21
xmn21 x2   fob  vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ x2 down is not timed
xmn22 x2   enb  vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ as xmn21
cw_x2 x2   vss  0.8f                                   $ wire

xmp24 y2   fin  vdd  vdd  sg13_lv_pmos w={0.5e-6*s} l=0.13u  $ precharge in the low half period
xmn23 y2   x2   c2   vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ y2 fall sets q2
xmn24 c2   fin  vss  vss  sg13_lv_nmos w={1.0e-6*s} l=0.13u  $ as xmn23
cw_y2 y2   vss  0.6f                                   $ wire

xmp25 q2   y2   vdd  vdd  sg13_lv_pmos w={1.0e-6*s} l=0.13u  $ drives two gates of the counter flop
xmn25 q2   fin  d2   vss  sg13_lv_nmos w={0.6e-6*s} l=0.13u  $ two in series for the q2 fall
xmn26 d2   y2   vss  vss  sg13_lv_nmos w={0.6e-6*s} l=0.13u  $ as xmn25
cw_q2 q2   vss  1.0f                                   $ wire

* ------------------------------------------------------------------------------
*  fo complement for the swallow flop
* ------------------------------------------------------------------------------
xmp31 fob  fo   vdd  vdd  sg13_lv_pmos w={0.8e-6*s} l=0.13u  $ one flop input, must settle in the low half period
xmn31 fob  fo   vss  vss  sg13_lv_nmos w={0.4e-6*s} l=0.13u  $ as xmp31
cw_fob fob vss  1.0f                                   $ wire

.ends tspc_div23
