//-----------------------------------------------------------------------------
// fev_shuttle.v  PUF chain, gated rings and metastable bits
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fev_shuttle (
    input  wire        clock,
    input  wire        reset_n,

    input  wire        launch,
    input  wire [15:0] challenge,
    input  wire        challenge_load,
    output wire        response_q,
    output wire        response_qn,
    output wire        response_valid,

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
    // Challenge register
    //-------------------------------------------------------------------------

    // The register holds the inverted challenge, so that its reset value of
    // zero crosses every stage. With every stage crossed, the systematic skews
    // of the switches cancel in pairs.
    reg  [15:0] challenge_straight;

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            challenge_straight <= 16'b0;
        end else if (challenge_load) begin
            challenge_straight <= ~challenge;
        end
    end

    //-------------------------------------------------------------------------
    // Arbiter PUF chain
    //-------------------------------------------------------------------------

    // The launch buffer drives both inputs of stage 0 through one net, which
    // the placement splits into two mirrored branches.
    wire        launch_q;
    wire        start;
    wire [16:0] top;
    wire [16:0] bottom;
    wire        arbiter_q;
    wire        arbiter_qn;

    fev_dfrtp_1 chain_launch_flop (
        .CLK(clock), .D(launch), .RESET_B(reset_n), .Q(launch_q)
    );
    fev_buf_4 chain_launch (.A(launch_q), .X(start));

    assign top[0]    = start;
    assign bottom[0] = start;

    genvar stage;
    generate
        for (stage = 0; stage < 16; stage = stage + 1) begin : chain
            wire cross;

            // C is driven by a named inverter beside the column, so that the
            // placement step can fix it and draw its net across the switch.
            fev_inv_1 cross_driver (.A(challenge_straight[stage]), .Y(cross));

            fev_pufsw_1 switch (
                .IT(top[stage]),     .IB(bottom[stage]), .C(cross),
                .OT(top[stage + 1]), .OB(bottom[stage + 1])
            );
        end
    endgenerate

    fev_arb_1 chain_arbiter (
        .T(top[16]), .B(bottom[16]), .Q(arbiter_q), .QN(arbiter_qn)
    );

    // Q and QN are captured by identical flops, placed as mirror images, so
    // that both see the same load. A resolved race leaves them apart, while
    // an idle or undecided arbiter leaves them equal.
    fev_dfrtp_1 chain_capture_q (
        .CLK(clock), .D(arbiter_q), .RESET_B(reset_n), .Q(response_q)
    );
    fev_dfrtp_1 chain_capture_qn (
        .CLK(clock), .D(arbiter_qn), .RESET_B(reset_n), .Q(response_qn)
    );

    assign response_valid = response_q ^ response_qn;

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

    // Addressed bit, captured on both sides
    wire [7:0] bit_decoded = 8'b1 << bit_address;
    reg        bit_q_captured;
    reg        bit_qn_captured;

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            bit_q_captured  <= 1'b0;
            bit_qn_captured <= 1'b0;
        end else begin
            bit_q_captured  <= |(bit_decoded & bit_true);
            bit_qn_captured <= |(bit_decoded & bit_false);
        end
    end

    assign bit_q  = bit_q_captured;
    assign bit_qn = bit_qn_captured;

    assign revision = 4'b0001;

endmodule
