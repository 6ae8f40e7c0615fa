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
        (posedge CLK => (Q +: D)) = (0.5081, 0.4671);
        (negedge RESET_B => (Q +: RESET_B)) = 0.3318;
        $width (posedge CLK, 0.3082);
        $width (negedge CLK, 0.3247);
        $setuphold (posedge CLK, posedge D, 0.1926, -0.1631);
        $setuphold (posedge CLK, negedge D, 0.1547, -0.0208);
        $width (negedge RESET_B, 0.2533);
        $recrem (posedge RESET_B, posedge CLK, 0.1990, -0.1898);
    endspecify
endmodule
`endcelldefine
