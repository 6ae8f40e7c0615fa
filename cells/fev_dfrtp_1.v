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
endmodule
`endcelldefine
