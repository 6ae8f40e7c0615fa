//-----------------------------------------------------------------------------
// fev_pufsw_1.v  Arbiter-PUF switch, drive 1
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_pufsw_1 (
    input  wire IT,
    input  wire IB,
    input  wire C,
    output wire OT,
    output wire OB
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    assign OT = ~(C ? IB : IT);
    assign OB = ~(C ? IT : IB);

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (IT => OT) = (0.2784, 0.3589);
        (IB => OT) = (0.2767, 0.3569);
        (C => OT) = (0.4033, 0.4396);
        (IT => OB) = (0.2767, 0.3569);
        (IB => OB) = (0.2784, 0.3589);
        (C => OB) = (0.4033, 0.4396);
    endspecify
endmodule
`endcelldefine
