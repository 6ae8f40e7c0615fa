//-----------------------------------------------------------------------------
// user_lfsr.v  8-bit LFSR with enable and wrap flag
//-----------------------------------------------------------------------------

`timescale 1ns / 1ps

module user_lfsr (
    input  wire       clock,
    input  wire       reset_n,
    input  wire       enable,
    output reg  [7:0] state,
    output reg        wrapped
);

    // Taps 8, 6, 5 and 4 with XNOR feedback. The library's flop clears only
    // to zero, and with XNOR the all-zero state lies on the 255-step cycle
    // while all-ones is the state that locks.
    wire feedback = ~(state[7] ^ state[5] ^ state[4] ^ state[3]);
    wire [7:0] next = {state[6:0], feedback};

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state   <= 8'h00;
            wrapped <= 1'b0;
        end else if (enable) begin
            state   <= next;
            wrapped <= (next == 8'h00);
        end
    end

endmodule
