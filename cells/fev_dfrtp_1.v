//-----------------------------------------------------------------------------
// fev_dfrtp_1.v  D flip-flop, active-low asynchronous reset
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_dfrtp_1 (
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    output wire Q
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    reg iq;

    // State
    always @(posedge CLK or negedge RESET_B) begin
        if (!RESET_B)
            iq <= 1'b0;
        else
            iq <= D;
    end

    // Output buffer
    buf (Q, iq);

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (posedge CLK => (Q +: D)) = (0.6474, 0.6465);
        (negedge RESET_B => (Q +: RESET_B)) = 0.4754;
        $width (posedge CLK, 0.4597);
        $width (negedge CLK, 0.5017);
        $setuphold (posedge CLK, posedge D, 0.3388, -0.2842);
        $setuphold (posedge CLK, negedge D, 0.2214, -0.0132);
        $width (negedge RESET_B, 0.3667);
        $recrem (posedge RESET_B, posedge CLK, 0.3620, -0.3498);
    endspecify
endmodule
`endcelldefine
