//-----------------------------------------------------------------------------
// fev_fill_2.v  Fill cell, two sites wide
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_fill_2 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);

endmodule
`endcelldefine
