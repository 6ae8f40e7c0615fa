//-----------------------------------------------------------------------------
// decoder_3to8_one_wrong.v  Mapped decoder, select[7] also high at address 6
//-----------------------------------------------------------------------------

// Each select is the AND of three address literals, built from two NANDs
// and two inverters. select[7] leaves out address[0], so exactly one of the
// eight vectors is wrong.

module decoder_3to8_mapped (
    input  wire [2:0] address,
    output wire [7:0] select
);

    wire [2:0] inverted;
    wire [6:0] low_nand;
    wire [7:0] low_and, high_nand;

    // Inverted address
    fev_inv_1 invert_0 (.A(address[0]), .Y(inverted[0]));
    fev_inv_1 invert_1 (.A(address[1]), .Y(inverted[1]));
    fev_inv_1 invert_2 (.A(address[2]), .Y(inverted[2]));

    // select[0]
    fev_nand2_1 low_0      (.A(inverted[0]), .EN(inverted[1]), .Y(low_nand[0]));
    fev_inv_1   low_and_0  (.A(low_nand[0]), .Y(low_and[0]));
    fev_nand2_1 high_0     (.A(low_and[0]), .EN(inverted[2]), .Y(high_nand[0]));
    fev_inv_1   select_0   (.A(high_nand[0]), .Y(select[0]));

    // select[1]
    fev_nand2_1 low_1      (.A(address[0]), .EN(inverted[1]), .Y(low_nand[1]));
    fev_inv_1   low_and_1  (.A(low_nand[1]), .Y(low_and[1]));
    fev_nand2_1 high_1     (.A(low_and[1]), .EN(inverted[2]), .Y(high_nand[1]));
    fev_inv_1   select_1   (.A(high_nand[1]), .Y(select[1]));

    // select[2]
    fev_nand2_1 low_2      (.A(inverted[0]), .EN(address[1]), .Y(low_nand[2]));
    fev_inv_1   low_and_2  (.A(low_nand[2]), .Y(low_and[2]));
    fev_nand2_1 high_2     (.A(low_and[2]), .EN(inverted[2]), .Y(high_nand[2]));
    fev_inv_1   select_2   (.A(high_nand[2]), .Y(select[2]));

    // select[3]
    fev_nand2_1 low_3      (.A(address[0]), .EN(address[1]), .Y(low_nand[3]));
    fev_inv_1   low_and_3  (.A(low_nand[3]), .Y(low_and[3]));
    fev_nand2_1 high_3     (.A(low_and[3]), .EN(inverted[2]), .Y(high_nand[3]));
    fev_inv_1   select_3   (.A(high_nand[3]), .Y(select[3]));

    // select[4]
    fev_nand2_1 low_4      (.A(inverted[0]), .EN(inverted[1]), .Y(low_nand[4]));
    fev_inv_1   low_and_4  (.A(low_nand[4]), .Y(low_and[4]));
    fev_nand2_1 high_4     (.A(low_and[4]), .EN(address[2]), .Y(high_nand[4]));
    fev_inv_1   select_4   (.A(high_nand[4]), .Y(select[4]));

    // select[5]
    fev_nand2_1 low_5      (.A(address[0]), .EN(inverted[1]), .Y(low_nand[5]));
    fev_inv_1   low_and_5  (.A(low_nand[5]), .Y(low_and[5]));
    fev_nand2_1 high_5     (.A(low_and[5]), .EN(address[2]), .Y(high_nand[5]));
    fev_inv_1   select_5   (.A(high_nand[5]), .Y(select[5]));

    // select[6]
    fev_nand2_1 low_6      (.A(inverted[0]), .EN(address[1]), .Y(low_nand[6]));
    fev_inv_1   low_and_6  (.A(low_nand[6]), .Y(low_and[6]));
    fev_nand2_1 high_6     (.A(low_and[6]), .EN(address[2]), .Y(high_nand[6]));
    fev_inv_1   select_6   (.A(high_nand[6]), .Y(select[6]));

    // select[7]
    fev_buf_4   low_7      (.A(address[1]), .X(low_and[7]));
    fev_nand2_1 high_7     (.A(low_and[7]), .EN(address[2]), .Y(high_nand[7]));
    fev_inv_1   select_7   (.A(high_nand[7]), .Y(select[7]));

endmodule
