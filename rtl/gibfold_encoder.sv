// ---------------------------------------------------------------------------
// gibfold_encoder.sv: cyclic comparator code to binary output code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gibfold_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] comparators,
    input  logic        msb_hi,
    input  logic        msb_lo,
    output logic [5:0]  code
);

    // -----------------------------------------------------------------------
    // Input capture
    // -----------------------------------------------------------------------

    // Every register runs on the falling edge. The comparators decide on the
    // rising edge and hold for the whole period, so this edge sits in the
    // middle of their valid window instead of on the edge that starts the
    // next decision. The reset is asynchronous with no synchroniser here, so
    // rst_n must be released away from the falling edge.
    logic [15:0] fine_q;
    logic        msb_hi_q;
    logic        msb_lo_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= '0;
            msb_hi_q <= 1'b0;
            msb_lo_q <= 1'b0;
        end else begin
            fine_q   <= comparators;
            msb_hi_q <= msb_hi;
            msb_lo_q <= msb_lo;
        end
    end

    // -----------------------------------------------------------------------
    // Bubble suppression
    // -----------------------------------------------------------------------

    // Majority of three around the ring {~C, C}. The neighbours across the
    // wrap enter inverted, so comparators 0 and 15 are filtered like the rest.
    logic [17:0] ring;
    logic [15:0] smooth;

    assign ring = {~fine_q[0], fine_q, ~fine_q[15]};

    always_comb
        for (int i = 0; i < 16; i++)
            smooth[i] = (ring[i] & ring[i+1]) | (ring[i] & ring[i+2])
                      | (ring[i+1] & ring[i+2]);

    // -----------------------------------------------------------------------
    // Fine state
    // -----------------------------------------------------------------------

    // The count of ones gives the distance to fine state 1 and bit 0 gives
    // the direction. Bit 0 only decides where the count is 0 or 16, at which
    // both directions agree.
    logic [4:0] ones;
    logic [4:0] fine;

    always_comb begin
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + 5'(smooth[i]);
    end

    assign fine = smooth[0] ? ones + 5'd1 : 5'd1 - ones;

    // -----------------------------------------------------------------------
    // Coarse bit and overrange
    // -----------------------------------------------------------------------

    // Each coarse comparator is read only where it is 8 LSB from its own
    // threshold. The clamps take only the fine states that exist beyond full
    // scale (0 to 3 above, 28 to 31 below).
    logic       msb;
    logic       above;
    logic       below;
    logic [5:0] decoded;

    assign msb   = fine[4] ? msb_hi_q : msb_lo_q;
    assign above = fine[4:2] == 3'b000 && msb_hi_q;
    assign below = fine[4:2] == 3'b111 && !msb_lo_q;

    assign decoded = above ? 6'd63
                   : below ? 6'd0
                   : {msb, fine};

    // -----------------------------------------------------------------------
    // Output register
    // -----------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= decoded;

endmodule
