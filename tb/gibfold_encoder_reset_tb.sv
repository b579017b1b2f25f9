// ---------------------------------------------------------------------------
// gibfold_encoder_reset_tb.sv: unknown output bits through and after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gibfold_encoder_reset_tb;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [15:0] comparators = 'x;
    logic        msb_hi = 1'bx;
    logic        msb_lo = 1'bx;
    logic [5:0]  code;

    int samples = 0;
    int unknown = 0;

    gibfold_encoder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample(string what);
        samples++;
        for (int i = 0; i < $bits(code); i++)
            if (code[i] === 1'bx || code[i] === 1'bz) begin
                unknown++;
                $display("UNKNOWN %0s: code[%0d] is %b at %0t", what, i, code[i], $time);
            end
    endtask

    initial begin
        // Reset with unknown inputs
        // rst_n leaves x after time 0, so the flops see the falling edge of
        // the asynchronous reset as they would at power-up.
        #1 rst_n = 1'b0;
        #0.1 sample("at assertion, inputs unknown");
        repeat (2) begin
            @(negedge clk);
            #1 sample("in reset, inputs unknown");
        end

        // Reset with inputs at their reset values
        comparators = '0;
        msb_hi      = 1'b0;
        msb_lo      = 1'b0;
        repeat (2) begin
            @(negedge clk);
            #1 sample("in reset, inputs low");
        end

        // Release between edges, inputs held low
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            #1 sample("after release, inputs low");
        end

        $display("gibfold_encoder_reset_tb: %0d samples of %0d bits, %0d unknown",
                 samples, $bits(code), unknown);
        $finish;
    end

endmodule
