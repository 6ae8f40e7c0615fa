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

    assign OT = C ? IB : IT;
    assign OB = C ? IT : IB;

    // Timing from the tt Liberty, written by char/specify.tcl
    specify
        (IT => OT) = (0.4282, 0.4324);
        (IB => OT) = (0.3278, 0.3627);
        (C => OT) = (0.4710, 0.4670);
        (IT => OB) = (0.3277, 0.3626);
        (IB => OB) = (0.4282, 0.4323);
        (C => OB) = (0.4710, 0.4670);
    endspecify
endmodule
`endcelldefine
