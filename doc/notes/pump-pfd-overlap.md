# PFD: reset overlap above the 300 ps target

With sg13g2_dfrbp_1 flops, a nand2_1 and a dlygate4sd1_1 in the reset path, the reset
overlap measured at the PFD outputs was 494 ps at tt. Replacing the delay gate by an inv_1
pair gave 448 to 451 ps. Most of it is the flop itself, since RESET_B reaches Q through the
master latch, the slave transmission gate and two inverters, plus the NAND and the output
buffers. Removing the delay entirely would save only about 45 ps and leave the reset pulse
ending when the faster flop clears. The inverter pair was kept, and the PW_DET window was set
well above the overlap (see pump-pw-delay.md).
