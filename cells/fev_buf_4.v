//-----------------------------------------------------------------------------
// fev_buf_4.v  Buffer, drive 4
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_buf_4 (
    input  wire A,
    output wire X
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    buf (X, A);

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (A => X) = (0.2542, 0.2547);
    endspecify
endmodule
`endcelldefine
