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
        (IT => OT) = (0.4281, 0.4323);
        (IB => OT) = (0.3277, 0.3626);
        (C => OT) = (0.4710, 0.4669);
        (IT => OB) = (0.3277, 0.3625);
        (IB => OB) = (0.4281, 0.4322);
        (C => OB) = (0.4709, 0.4669);
    endspecify
endmodule
`endcelldefine
