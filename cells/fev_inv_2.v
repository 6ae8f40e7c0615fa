//-----------------------------------------------------------------------------
// fev_inv_2.v  Inverter, drive 2
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_inv_2 (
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
        (A => Y) = (0.0898, 0.0879);
    endspecify
endmodule
`endcelldefine
