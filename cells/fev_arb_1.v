//-----------------------------------------------------------------------------
// fev_arb_1.v  Cross-coupled NAND arbiter
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_arb_1 (
    input  wire T,
    input  wire B,
    output wire Q,
    output wire QN
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    wire n1;
    wire n2;

    // Latch
    nand (n1, T, n2);
    nand (n2, B, n1);

    // Output buffers
    not (Q, n1);
    not (QN, n2);

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (T => Q) = (0.2797, 0.2908);
        (B => QN) = (0.2797, 0.2907);
    endspecify
endmodule
`endcelldefine
