// ---------------------------------------------------------------------------
// gibfold_encoder_tb.sv: encoder against reference decoder vectors
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module gibfold_encoder_tb;

    localparam int  CAPACITY = 8192;
    localparam real PERIOD   = 10.0;
    localparam real DECISION = 3.0;
    localparam real SETTLE   = 1.0;
    localparam real BLANK    = 0.5;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] comparators = 'x;
    logic        msb_hi = 1'bx;
    logic        msb_lo = 1'bx;
    logic [5:0]  code;

    logic [15:0] vector_comparators [CAPACITY];
    logic        vector_msb_hi      [CAPACITY];
    logic        vector_msb_lo      [CAPACITY];
    logic [5:0]  vector_code        [CAPACITY];
    int          vectors = 0;
    int          failures = 0;

    gibfold_encoder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Vector file
    // -----------------------------------------------------------------------

    // One vector a line: comparators in hex, msb_hi, msb_lo, expected code
    task automatic read_vectors();
        string path;
        int    file;
        int    fields;
        int    high, low, expected;
        logic [15:0] bits;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%h %d %d %d\n", bits, high, low, expected);
            if (fields == 4) begin
                if (vectors == CAPACITY)
                    $fatal(1, "more than %0d vectors in %0s", CAPACITY, path);
                vector_comparators[vectors] = bits;
                vector_msb_hi[vectors]      = high[0];
                vector_msb_lo[vectors]      = low[0];
                vector_code[vectors]        = expected[5:0];
                vectors++;
            end else if (fields != -1) begin
                $fatal(1, "garbled line after vector %0d of %0s", vectors, path);
            end
        end
        $fclose(file);
        if (vectors == 0)
            $fatal(1, "no vectors in %0s", path);
    endtask

    task automatic check(string what, logic [5:0] expected);
        if (code !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0s: code %b, expected %0d at %0t", what, code, expected, $time);
        end
    endtask

    // -----------------------------------------------------------------------
    // Stimulus and checks
    // -----------------------------------------------------------------------

    initial begin
        read_vectors();

        // Reset holds the output at 0 through clock edges. It is asserted
        // after time 0 because an asynchronous reset acts on its edge in
        // simulation, and a level held from time 0 leaves the flops unknown
        // until the first clock edge.
        #0.5 rst_n = 1'b0;
        #0.5 check("output in reset", 6'd0);
        repeat (3) @(posedge clk);
        #1 check("output in reset", 6'd0);
        @(negedge clk);
        #1 check("output in reset", 6'd0);

        // Release between edges, away from the capturing edge
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Vector n is valid from DECISION after rising edge n until BLANK
        // before the next one, and unknown in between. The encoder must take
        // it on the falling edge, and its code must hold from just after
        // falling edge n + 1.5 to just after rising edge n + 2.
        for (int n = 0; n < vectors + 2; n++) begin
            @(posedge clk);
            #(SETTLE);
            if (n >= 2)
                check($sformatf("vector %0d", n - 2), vector_code[n - 2]);
            #(DECISION - SETTLE);
            if (n < vectors) begin
                comparators = vector_comparators[n];
                msb_hi      = vector_msb_hi[n];
                msb_lo      = vector_msb_lo[n];
            end

            @(negedge clk);
            #(SETTLE);
            if (n >= 1 && n <= vectors)
                check($sformatf("vector %0d", n - 1), vector_code[n - 1]);
            #(PERIOD / 2 - SETTLE - BLANK);
            comparators = 'x;
            msb_hi      = 1'bx;
            msb_lo      = 1'bx;
        end

        // Asynchronous reset in mid-period clears the output at once
        #(PERIOD / 4) rst_n = 1'b0;
        #0.1 check("output after asynchronous reset", 6'd0);
        repeat (2) @(negedge clk);
        #1 check("output held in reset", 6'd0);

        $display("gibfold_encoder_tb: %0d vectors, %0d failures", vectors, failures);
        if (failures != 0)
            $fatal(1, "encoder differs from the reference decoder");
        $finish;
    end

endmodule
