// ---------------------------------------------------------------------------
// gibfold_model_runs.sv: trip levels, ramp and sine through the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module gibfold_model_runs;

    localparam real PERIOD       = 10.0;
    localparam int  LATENCY      = 2;
    localparam real LEAD         = 0.001;
    localparam int  RAMP_SAMPLES = 65536;
    localparam real RAMP_FROM    = -34.0;
    localparam real RAMP_TO      = 34.0;
    localparam int  SINE_SAMPLES = 8192;
    localparam int  SINE_CYCLES  = 3997;
    localparam int  SINE_STEPS   = 25;
    localparam int  WARM_UP      = 64;
    localparam real PHASE        = 0.1;
    localparam real PI           = 3.141592653589793;

    real         vin   = 0.0;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [79:0] trim  = '0;
    logic [5:0]  code;

    gibfold_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Trim codes, one a line for comparators 0 to 15
    // -----------------------------------------------------------------------

    task automatic read_codes(string path);
        int file, value, fields;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gibfold_model_runs: cannot open %0s", path);
        for (int k = 0; k < 16; k++) begin
            fields = $fscanf(file, "%d\n", value);
            if (fields != 1 || value < 0 || value > 31)
                $fatal(1, "gibfold_model_runs: %0s lacks a trim code 0 to 31 for comparator %0d", path, k);
            trim[5 * k +: 5] = value[4:0];
        end
        $fclose(file);
    endtask

    // -----------------------------------------------------------------------
    // Runs
    // -----------------------------------------------------------------------

    function automatic real lsb();
        return (dut.vrefp - dut.vrefn) / 34.0;
    endfunction

    task automatic write_trips(string path);
        int file;
        file = $fopen(path, "w");
        for (int j = dut.FIRST; j <= dut.LAST; j++)
            $fdisplay(file, "%0d %.9f", j, dut.trip_level(j, trim[5 * dut.comparator_of(j) +: 5]));
        $fclose(file);
    endtask

    // Input events lead the rising edges by LEAD. The code of sample n is
    // read just before falling edge n + LATENCY, where it is steady. Each
    // record starts WARM_UP samples early, because the skew delays one path
    // and the pole needs time to settle.
    task automatic align();
        @(negedge clk);
        #(PERIOD / 2 - LEAD);
    endtask

    task automatic run_ramp(string path);
        int file;
        file = $fopen(path, "w");
        align();
        for (int n = -WARM_UP; n < RAMP_SAMPLES + LATENCY; n++) begin
            if (n < RAMP_SAMPLES)
                vin = (RAMP_FROM + (RAMP_TO - RAMP_FROM) * (n + 0.5) / RAMP_SAMPLES) * lsb();
            #(LEAD + PERIOD / 2 - 0.5);
            if (n >= LATENCY)
                $fdisplay(file, "%0d", code);
            #(PERIOD / 2 + 0.5 - LEAD);
        end
        $fclose(file);
    endtask

    // Coherent sine at -1 dBFS, SINE_STEPS input events a period
    task automatic run_sine(string path);
        int  file;
        real amplitude, pitch;
        file = $fopen(path, "w");
        amplitude = 32.0 * 10.0 ** (-1.0 / 20.0) * lsb();
        pitch = PERIOD / SINE_STEPS;
        align();
        for (int n = -WARM_UP; n < SINE_SAMPLES + LATENCY; n++)
            for (int m = 0; m < SINE_STEPS; m++) begin
                vin = amplitude * $sin(2.0 * PI * SINE_CYCLES * (n + real'(m) / SINE_STEPS) / SINE_SAMPLES + PHASE);
                if (m == SINE_STEPS * 2 / 5 && n >= LATENCY)
                    $fdisplay(file, "%0d", code);
                #(pitch);
            end
        $fclose(file);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("trim_codes=%s", path))
            $fatal(1, "gibfold_model_runs: no +trim_codes=FILE given");
        read_codes(path);
        wait (dut.ready);

        if ($value$plusargs("trips=%s", path))
            write_trips(path);

        // Reset released a quarter period after a rising edge
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        if ($value$plusargs("ramp=%s", path))
            run_ramp(path);
        if ($value$plusargs("sine=%s", path))
            run_sine(path);
        $display("gibfold_model_runs: done");
        $finish;
    end

endmodule
