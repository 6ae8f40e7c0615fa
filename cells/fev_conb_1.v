//-----------------------------------------------------------------------------
// fev_conb_1.v  Tie-high and tie-low outputs
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_conb_1 (
    output wire HI,
    output wire LO
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
`endcelldefine
