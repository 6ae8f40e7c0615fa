//-----------------------------------------------------------------------------
// fev_fill_1.v  Fill cell, one site wide
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_fill_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);

endmodule
`endcelldefine
