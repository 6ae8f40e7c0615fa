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

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (A => Y) = (0.1296, 0.1388);
    endspecify
endmodule
`endcelldefine
