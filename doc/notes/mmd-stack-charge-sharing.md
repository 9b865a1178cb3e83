# MMD: charge sharing in the 2/3 cell input stage

The first transistor run of the MMD at tt divided by 11 wherever 15 was
commanded, while 16 and 17 were right. Cell 3 set its swallow flop but its
output still rose, 0.7 ns late, at the fin edge that should have been skipped.

The cause was the order of the three series PMOS in the input stage of each
flop of tspc_div23. The clocked PMOS was at the supply end, so the two
logic-gated PMOS below it stayed charged to vdd. When the swallow flop fell
after the edge, its PMOS opened and the stack's charge reached the x node while
fin was high. x rose part way, the precharged y node leaked down and fo rose
slowly.

The clocked PMOS now sits next to x in both flops of the cell, which isolates x
from the stack while fin is high. tspc_dff already had this order.
