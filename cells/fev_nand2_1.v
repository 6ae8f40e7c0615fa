//-----------------------------------------------------------------------------
// fev_nand2_1.v  NAND2 with enable, drive 1
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_nand2_1 (
    input  wire A,
    input  wire EN,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    nand (Y, A, EN);

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (A => Y) = (0.1180, 0.1234);
        (EN => Y) = (0.1285, 0.1252);
    endspecify
endmodule
`endcelldefine
