# Presets in the Asynchronous Reset Branch

The first gain and trim registers loaded their preset inputs in the asynchronous
reset branch. Yosys mapped them to flops with an asynchronous load of a variable
value ($_ALDFFE_PPP_), which the kit's cell library does not have. Both registers
now reset to a constant and load the preset on the first clk_fb edge after reset,
and their outputs pass the preset straight through until then. The outputs are
therefore known during reset without a clock, and the synthesised netlist holds
only plain reset flops.
