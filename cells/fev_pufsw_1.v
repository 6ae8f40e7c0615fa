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

endmodule
`endcelldefine
