//-----------------------------------------------------------------------------
// fev_inv_1.v  Inverter, drive 1
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_inv_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    not (Y, A);

endmodule
`endcelldefine
