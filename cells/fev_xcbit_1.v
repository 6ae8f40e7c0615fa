//-----------------------------------------------------------------------------
// fev_xcbit_1.v  Equalised cross-coupled pair, random bit
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_xcbit_1 (
    input  wire EQ,
    output wire Q,
    output wire QN
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    // The silicon resolves by mismatch and noise, which no model can
    // predict. The model flips its bit on every release instead, so that
    // both output states are exercised.
    reg resolved = 1'b0;

    always @(negedge EQ)
        resolved <= ~resolved;

    assign Q  = EQ | resolved;
    assign QN = EQ | ~resolved;

endmodule
`endcelldefine
