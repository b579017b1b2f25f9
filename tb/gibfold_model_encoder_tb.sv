// ---------------------------------------------------------------------------
// gibfold_model_encoder_tb.sv: encoder cases driven through the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module gibfold_model_encoder_tb;

    localparam real PERIOD  = 10.0;
    localparam real SKEW    = 1.0;
    localparam int  LATENCY = 2;

    real         vin   = 0.0;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [79:0] trim  = '0;
    logic [5:0]  code;

    int cases    = 0;
    int failures = 0;

    gibfold_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic real lsb();
        return (dut.vrefp - dut.vrefn) / 34.0;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -----------------------------------------------------------------------
    // Forced comparators
    // -----------------------------------------------------------------------

    // Icarus forces a bit only with a constant index, so each comparator
    // has its own process
    logic [15:0] forcing      = '0;
    logic [15:0] forced_value = '0;

    for (genvar k = 0; k < 16; k++) begin : forced_bits
        always @(forcing[k] or forced_value[k])
            if (!forcing[k])
                release dut.comparators[k];
            else if (forced_value[k])
                force dut.comparators[k] = 1'b1;
            else
                force dut.comparators[k] = 1'b0;
    end

    // -----------------------------------------------------------------------
    // One case
    // -----------------------------------------------------------------------

    // The fine path runs SKEW behind the coarse path, so the input steps
    // from the fine level to the coarse level between the two sampling
    // instants. A forced comparator (0 to 15) is held from just after the
    // rising edge until just after the encoder has captured it; a bubble
    // inverts that comparator's own decision.
    task automatic run_case(string name, real fine, real coarse, int forced, int value, int expected, int tolerance);
        @(negedge clk);
        #(PERIOD / 2 - 3.0) vin = fine * lsb();
        #(2.5)              vin = coarse * lsb();
        @(posedge clk);
        #0.1;
        if (forced >= 0) begin
            forced_value[forced] = value < 0 ? !dut.decisions[forced] : value[0];
            forcing[forced] = 1'b1;
        end
        @(negedge clk);
        #0.1;
        forcing = '0;
        repeat (LATENCY - 1) @(negedge clk);
        #1;
        cases++;
        if (code > expected + tolerance || code + tolerance < expected) begin
            failures++;
            $display("FAIL %0s: code %0d, expected %0d%0s", name, code, expected,
                     tolerance ? $sformatf(" +/- %0d", tolerance) : "");
        end
    endtask

    // -----------------------------------------------------------------------
    // Case lists
    // -----------------------------------------------------------------------

    // Codes around both coarse thresholds and mid-scale, coarse bits seen
    // up to 4 LSB away from the fine level in either sense
    task automatic skewed_cases();
        int codes [$];
        codes = '{22, 23, 24, 25, 28, 29, 30, 31, 32, 33, 34, 35, 38, 39, 40, 41};
        foreach (codes[n])
            for (int shift = -4; shift <= 4; shift++)
                run_case($sformatf("code %0d, coarse %0d LSB away", codes[n], shift),
                         codes[n] - 31.5, codes[n] - 31.5 + shift, -1, 0, codes[n], 0);
    endtask

    // Beyond full scale comparator 14 is undetermined, so both of its values
    // must give the end code
    task automatic overrange_cases();
        real beyond [$];
        beyond = '{0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0};
        foreach (beyond[n])
            for (int value = 0; value <= 1; value++) begin
                run_case($sformatf("%0.1f LSB above full scale, comparator 14 at %0d", beyond[n], value),
                         32.0 + beyond[n], 32.0 + beyond[n], 14, value, 63, 0);
                run_case($sformatf("%0.1f LSB below full scale, comparator 14 at %0d", beyond[n], value),
                         -32.0 - beyond[n], -32.0 - beyond[n], 14, value, 0, 0);
            end
    endtask

    // A bubble two or more transitions from both edges of the pattern must
    // vanish. Nearer an edge it moves the edge, by one code at most.
    task automatic bubble_cases();
        real distance, nearest;
        for (int c = 0; c < 64; c++)
            for (int k = 0; k < 16; k++) begin
                nearest = 1.0e9;
                for (int m = -2; m <= 5; m++) begin
                    distance = magnitude(k + 2 + 16 * m - (c + 0.5));
                    if (distance < nearest)
                        nearest = distance;
                end
                run_case($sformatf("code %0d, bubble on comparator %0d", c, k),
                         c - 31.5, c - 31.5, k, -1, c, nearest >= 2.5 ? 0 : 1);
            end
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        wait (dut.ready);
        if (dut.skew != SKEW || dut.pole != 0.0)
            $fatal(1, "gibfold_model_encoder_tb: the model must have a skew of %0.1f ns and no pole, got %0f and %0f",
                   SKEW, dut.skew, dut.pole);

        // Reset released a quarter period after a rising edge
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        skewed_cases();
        overrange_cases();
        bubble_cases();

        $display("gibfold_model_encoder_tb: %0d cases, %0d failures", cases, failures);
        $finish;
    end

endmodule
