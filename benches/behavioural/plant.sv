// ==============================================================================
//  plant.sv             behavioural dividers, DTC, PFD and bang-bang flop
// ==============================================================================
// Bench-only stand-ins for the first closed loop; never synthesised.
`timescale 1ps/1fs

module plant #(
    parameter real DTC_INSERTION_PS = 150.0,
    parameter real DTC_STEP_PS      = 7.8,
    parameter real MMD_DELAY_PS     = 120.0,
    parameter real PFD_RESET_PS     = 300.0,
    parameter real BB_OFFSET_PS     = 0.0
) (
    input  logic       vco,
    input  logic       clk_ref,
    input  logic       mod15,
    input  logic       mod17,
    input  logic [6:0] dtc_code,
    output logic       clk_fb,
    output logic       up,
    output logic       dn,
    output logic       bb
);
    // ---------------------------------------------------------------------------
    //  Divide by two
    // ---------------------------------------------------------------------------
    logic half = 1'b0;
    always @(posedge vco) half <= ~half;

    // ---------------------------------------------------------------------------
    //  Multi-modulus divider
    // ---------------------------------------------------------------------------
    // The modulus is taken at the output edge for the following cycle, one
    // cycle of latency as in the TSPC divider.
    logic       mmd_out = 1'b0;
    integer     count   = 0;
    integer     modulus = 16;
    always @(posedge half) begin
        count = count + 1;
        if (count >= modulus) begin
            count = 0;
            modulus = (mod15 === 1'b1) ? 15 : ((mod17 === 1'b1) ? 17 : 16);
            mmd_out <= #(MMD_DELAY_PS) 1'b1;
        end else if (count == 8) begin
            mmd_out <= #(MMD_DELAY_PS) 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    //  DTC
    // ---------------------------------------------------------------------------
    initial clk_fb = 1'b0;
    always @(posedge mmd_out) clk_fb <= #(DTC_INSERTION_PS + DTC_STEP_PS * dtc_code) 1'b1;
    always @(negedge mmd_out) clk_fb <= #(DTC_INSERTION_PS) 1'b0;

    // ---------------------------------------------------------------------------
    //  Tri-state PFD
    // ---------------------------------------------------------------------------
    logic reset_pfd = 1'b0;
    initial begin up = 1'b0; dn = 1'b0; end
    always @(posedge clk_ref or posedge reset_pfd) up <= reset_pfd ? 1'b0 : 1'b1;
    always @(posedge clk_fb  or posedge reset_pfd) dn <= reset_pfd ? 1'b0 : 1'b1;
    always @(up or dn) reset_pfd <= #(PFD_RESET_PS) (up & dn);

    // ---------------------------------------------------------------------------
    //  Bang-bang flop
    // ---------------------------------------------------------------------------
    // bb = 1 when the reference edge came first
    logic clk_ref_late;
    always @(clk_ref) clk_ref_late <= #(BB_OFFSET_PS + 1000.0) clk_ref;
    logic clk_fb_late;
    always @(clk_fb) clk_fb_late <= #(1000.0) clk_fb;
    initial bb = 1'b0;
    always @(posedge clk_fb_late) bb <= clk_ref_late;
endmodule

// ==============================================================================
//  Oscillator-side dividers alone, for the settling run
// ==============================================================================
// No delays inside: d_cosim loses inputs that arrive while Icarus holds a
// delayed event of its own, so every delay stays on the ngspice side.
module vco_dividers (
    input  logic vco,
    input  logic mod15,
    input  logic mod17,
    output logic mmd_out
);
    logic   half    = 1'b0;
    integer count   = 0;
    integer modulus = 16;

    initial mmd_out = 1'b0;
    always @(posedge vco) half <= ~half;

    // modulus taken at the output edge for the following cycle; the output
    // is high for two input periods, as the TSPC divider's, because the DTC
    // needs its input low again within 2 ns
    always @(posedge half) begin
        count = count + 1;
        if (count >= modulus) begin
            count = 0;
            modulus = (mod15 === 1'b1) ? 15 : ((mod17 === 1'b1) ? 17 : 16);
            mmd_out <= 1'b1;
        end else if (count == 2) begin
            mmd_out <= 1'b0;
        end
    end
endmodule
