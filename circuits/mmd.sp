* ==============================================================================
*  mmd.sp               TSPC 15/16/17 multi-modulus divider
* ==============================================================================
* Four 2/3 cells divide by 16 + 8 p3 + 4 p2 + 2 p1 + p0, so 15 lies below
* their range. Cell 4 is therefore an extension cell: with extr high, cell 3
* sees a permanent modulus input and the chain is three cells with
* p2 = p1 = p0 = 1, which is 15. 16 and 17 use all four cells with p3 = p2 =
* p1 = 0 and p0 = 0 or 1, so p3 is tied low and cell 4 reduces to a toggle and
* its modulus flop. A five-cell chain has the same boundary between 15 and 16
* and costs one more cell.
*
*   modulus   extr  p2  p1  p0
*   15         1     1   1   1
*   16         0     0   0   0
*   17         0     0   0   1
*
* Cell 4 is held at zero while extr is high. Left free, it ends a run of 15s in
* either phase and the next 16 comes out as 8 or 23. extr is taken from mod15 at
* the rising edge of m3, the instant at which cell 3 reads p2, because mod15
* itself would have to release before cell 4's first edge after out.
*
* Every program bit is read in the last three input periods before out, and
* the retiming flop xrt takes m2 at the input rate, so out carries no ripple
* delay of the chain. A modulus set after out edge k sets the cycle from edge
* k + 1 to edge k + 2. mod15 and mod17 may change from out's rising edge to
* 5.0 ns after it and must then hold until the next rising edge of out.
.subckt mmd clk mod15 mod17 out vdd vss

* ------------------------------------------------------------------------------
*  program bits
* ------------------------------------------------------------------------------
xp0n    p0b    mod15  mod17  vdd  vss  sg13g2_nor2_1
xm15n   mod15b mod15         vdd  vss  sg13g2_inv_1
cw_p0b    p0b    vss  2.5f                             $ wire
cw_mod15b mod15b vss  2.5f                             $ wire
cw_mod15  mod15  vss  4.0f                             $ wire
cw_mod17  mod17  vss  2.5f                             $ wire

* ------------------------------------------------------------------------------
*  cell 1 at the input rate, and the retiming flop
* ------------------------------------------------------------------------------
xc1     clk    e1b    q1     vdd  vss  tspc_div23        $ full size at the input rate
xrt     clk    m2     outn   vdd  vss  tspc_dff          $ full size at the input rate
cw_e1b  e1b    vss  2.5f                               $ wire
cw_clk  clk    vss  3.0f                               $ wire

xmpo    out    outn   vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u  $ 25 ps rise into the DTC input and its 5 fF wire
xmno    out    outn   vss  vss  sg13_lv_nmos w=1.0u l=0.13u  $ as xmpo
cw_outn outn   vss  1.0f                               $ wire

* ------------------------------------------------------------------------------
*  cell 2
* ------------------------------------------------------------------------------
xe2     e2b    m3     mod15  vdd  vss  sg13g2_nand2_1
xc2     q1     e2b    q2     vdd  vss  tspc_div23 s=0.5  $ half rate, half size to unload q1
xdm2    dm2    q2     m3     vdd  vss  sg13g2_nand2_1
xm2     q1     dm2    m2     vdd  vss  tspc_dff s=0.7    $ m2 must reach xrt within one input period

* e1b is m2 and p0 registered on their own, so that it falls one stage after q1
* and cell 1's swallow flop sees it before clk falls.
xde1    de1    dm2    p0b    vdd  vss  sg13g2_nor2_1
xe1     q1     de1    e1b    vdd  vss  tspc_dff          $ full size, on the swallow path of cell 1
cw_q1   q1     vss  4.0f                               $ wire
cw_e2b  e2b    vss  2.5f                               $ wire
cw_dm2  dm2    vss  3.0f                               $ wire
cw_de1  de1    vss  2.5f                               $ wire
cw_m2   m2     vss  3.0f                               $ wire

* ------------------------------------------------------------------------------
*  cell 3, its modulus input and the registered extension
* ------------------------------------------------------------------------------
xmin3   min3   m4     extr   vdd  vss  sg13g2_or2_1
xe3     e3b    min3   mod15  vdd  vss  sg13g2_nand2_1
xc3     q2     e3b    q3     vdd  vss  tspc_div23 s=0.5  $ quarter rate, as cell 2
xdm3    dm3    q3     min3   vdd  vss  sg13g2_nand2_1
xm3     q2     dm3    m3     vdd  vss  tspc_dff s=0.5    $ quarter rate
xext    m3     mod15b extr   vdd  vss  tspc_dff s=0.5    $ once per output cycle
cw_q2   q2     vss  4.0f                               $ wire
cw_min3 min3   vss  3.0f                               $ wire
cw_e3b  e3b    vss  2.5f                               $ wire
cw_dm3  dm3    vss  2.5f                               $ wire
cw_m3   m3     vss  3.5f                               $ wire
cw_extr extr   vss  3.0f                               $ wire

* ------------------------------------------------------------------------------
*  cell 4: toggle held at zero while extr is high
* ------------------------------------------------------------------------------
xdq4    dq4    q4     extr   vdd  vss  sg13g2_or2_1
xq4     q3     dq4    q4     vdd  vss  tspc_dff s=0.5    $ eighth rate
xq4n    q4b    q4            vdd  vss  sg13g2_inv_1
xm4     q3     q4b    m4     vdd  vss  tspc_dff s=0.5    $ eighth rate
cw_q3   q3     vss  4.0f                               $ wire
cw_dq4  dq4    vss  2.5f                               $ wire
cw_q4   q4     vss  3.0f                               $ wire
cw_q4b  q4b    vss  2.5f                               $ wire
cw_m4   m4     vss  2.5f                               $ wire

.ends mmd
