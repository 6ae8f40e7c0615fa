//-----------------------------------------------------------------------------
// decoder_3to8.v  Three-to-eight decoder
//-----------------------------------------------------------------------------

module decoder_3to8 (
    input  wire [2:0] address,
    output wire [7:0] select
);

    assign select = 8'b1 << address;

endmodule
