//-----------------------------------------------------------------------------
// fev_tap_1.v  Well and substrate tie
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module fev_tap_1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND
`endif
);

endmodule
`endcelldefine
