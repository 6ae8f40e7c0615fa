//-----------------------------------------------------------------------------
// mux_8to1.v  Eight-to-one multiplexer
//-----------------------------------------------------------------------------

module mux_8to1 (
    input  wire [7:0] data,
    input  wire [2:0] address,
    output wire       out
);

    assign out = data[address];

endmodule
