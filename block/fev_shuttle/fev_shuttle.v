//-----------------------------------------------------------------------------
// fev_shuttle.v  PUF chain, gated rings and metastable bits
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fev_shuttle (
    input  wire        launch,
    input  wire [15:0] challenge,
    output wire        response_q,
    output wire        response_qn,

    input  wire [7:0]  ring_enable,
    input  wire [2:0]  ring_select,
    output wire        ring_out,

    input  wire        bit_equalise,
    input  wire [2:0]  bit_address,
    output wire        bit_q,
    output wire        bit_qn,

    output wire [3:0]  revision
);

    //-------------------------------------------------------------------------
    // Arbiter PUF chain
    //-------------------------------------------------------------------------

    // The launch buffer drives both inputs of stage 0 through one net, which
    // the placement splits into two mirrored branches.
    wire        start;
    wire [16:0] top;
    wire [16:0] bottom;
    wire        arbiter_q;
    wire        arbiter_qn;

    fev_buf_4 chain_launch (.A(launch), .X(start));

    assign top[0]    = start;
    assign bottom[0] = start;

    genvar stage;
    generate
        for (stage = 0; stage < 16; stage = stage + 1) begin : chain
            fev_pufsw_1 switch (
                .IT(top[stage]),     .IB(bottom[stage]), .C(challenge[stage]),
                .OT(top[stage + 1]), .OB(bottom[stage + 1])
            );
        end
    endgenerate

    fev_arb_1 chain_arbiter (
        .T(top[16]), .B(bottom[16]), .Q(arbiter_q), .QN(arbiter_qn)
    );

    // Q and QN see identical loads
    fev_inv_2 chain_load_q  (.A(arbiter_q),  .Y(response_qn));
    fev_inv_2 chain_load_qn (.A(arbiter_qn), .Y(response_q));

    //-------------------------------------------------------------------------
    // Gated rings
    //-------------------------------------------------------------------------

    // Each ring is fev_nand2_1 and four inverters, five inversions around
    // the loop, and runs while its enable is high.
    wire [7:0] ring_tap;

    genvar ring;
    generate
        for (ring = 0; ring < 8; ring = ring + 1) begin : rings
            wire [4:0] node;

            fev_nand2_1 gate (.A(node[4]), .EN(ring_enable[ring]), .Y(node[0]));
            fev_inv_1   inv0 (.A(node[0]), .Y(node[1]));
            fev_inv_1   inv1 (.A(node[1]), .Y(node[2]));
            fev_inv_1   inv2 (.A(node[2]), .Y(node[3]));
            fev_inv_1   inv3 (.A(node[3]), .Y(node[4]));

            assign ring_tap[ring] = node[4];
        end
    endgenerate

    assign ring_out = ring_tap[ring_select];

    //-------------------------------------------------------------------------
    // Metastable bits
    //-------------------------------------------------------------------------

    wire [7:0] bit_true;
    wire [7:0] bit_false;

    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : bits
            wire q;
            wire qn;

            fev_xcbit_1 cell (.EQ(bit_equalise), .Q(q), .QN(qn));

            // Q and QN see identical loads
            fev_inv_1 load_q  (.A(q),  .Y(bit_false[index]));
            fev_inv_1 load_qn (.A(qn), .Y(bit_true[index]));
        end
    endgenerate

    wire [7:0] bit_decoded = 8'b1 << bit_address;

    assign bit_q  = |(bit_decoded & bit_true);
    assign bit_qn = |(bit_decoded & bit_false);

    assign revision = 4'b0001;

endmodule
