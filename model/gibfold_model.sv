// ---------------------------------------------------------------------------
// gibfold_model.sv: real-number model of the converter
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module gibfold_model (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [79:0] trim,
    output logic [5:0]  code
);

    // -----------------------------------------------------------------------
    // Converter constants
    // -----------------------------------------------------------------------

    localparam int COMPARATORS = 16;
    localparam int SEGMENTS    = 68;
    localparam int TRIM_CODES  = 32;
    localparam int FIRST       = -1;
    localparam int LAST        = 63;
    localparam int CROSSINGS   = LAST - FIRST + 1;
    localparam int MSB_HI      = 40;
    localparam int MSB_LO      = 24;

    // -----------------------------------------------------------------------
    // Parameters from the block runs
    // -----------------------------------------------------------------------

    real vrefp;
    real vrefn;
    real fold_range;                            // LSB, full switching
    real amplitude      [4];                    // uA, folder swing
    real crossing_error [CROSSINGS];            // LSB, transition FIRST + n
    real trim_current   [COMPARATORS * TRIM_CODES];  // uA
    real offset         [COMPARATORS];          // uA
    real pole;                                  // ns
    real skew;                                  // ns, fine less coarse

    real nominal_error  [CROSSINGS];            // LSB, this model's own
    bit  ready = 1'b0;

    // One line a parameter, "end" last: reference VREFP VREFN, fold RANGE,
    // pole NS, skew NS, amplitude F UA, crossing J LSB, trim K CODE UA,
    // offset K UA
    task automatic read_parameters(string path);
        int    file;
        int    fields;
        int    first, second;
        int    count [8];
        real   value;
        string name;

        foreach (count[n])
            count[n] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gibfold_model: cannot open %0s", path);
        forever begin
            fields = $fscanf(file, "%s", name);
            if (fields != 1)
                $fatal(1, "gibfold_model: %0s ends without its end line", path);
            if (name == "end")
                break;
            if (name == "reference") begin
                fields = $fscanf(file, "%f %f\n", vrefp, vrefn) - 1;
                count[0]++;
            end else if (name == "fold") begin
                fields = $fscanf(file, "%f\n", fold_range);
                count[1]++;
            end else if (name == "pole") begin
                fields = $fscanf(file, "%f\n", pole);
                count[2]++;
            end else if (name == "skew") begin
                fields = $fscanf(file, "%f\n", skew);
                count[3]++;
            end else if (name == "amplitude") begin
                fields = $fscanf(file, "%d %f\n", first, value) - 1;
                if (first < 0 || first > 3)
                    $fatal(1, "gibfold_model: no folder %0d", first);
                amplitude[first] = value;
                count[4]++;
            end else if (name == "crossing") begin
                fields = $fscanf(file, "%d %f\n", first, value) - 1;
                if (first < FIRST || first > LAST)
                    $fatal(1, "gibfold_model: no transition %0d", first);
                crossing_error[first - FIRST] = value;
                count[5]++;
            end else if (name == "trim") begin
                fields = $fscanf(file, "%d %d %f\n", first, second, value) - 2;
                if (first < 0 || first >= COMPARATORS || second < 0 || second >= TRIM_CODES)
                    $fatal(1, "gibfold_model: no trim code %0d of comparator %0d", second, first);
                trim_current[first * TRIM_CODES + second] = value;
                count[6]++;
            end else if (name == "offset") begin
                fields = $fscanf(file, "%d %f\n", first, value) - 1;
                if (first < 0 || first >= COMPARATORS)
                    $fatal(1, "gibfold_model: no comparator %0d", first);
                offset[first] = value;
                count[7]++;
            end else
                $fatal(1, "gibfold_model: unknown parameter %0s in %0s", name, path);
            if (fields != 1)
                $fatal(1, "gibfold_model: garbled %0s line in %0s", name, path);
        end
        $fclose(file);

        // Every parameter exactly once, the tables complete
        if (count[0] != 1 || count[1] != 1 || count[2] != 1 || count[3] != 1
            || count[4] != 4 || count[5] != CROSSINGS
            || count[6] != COMPARATORS * TRIM_CODES || count[7] != COMPARATORS)
            $fatal(1, "gibfold_model: %0s holds %0d reference, %0d fold, %0d pole, %0d skew, %0d amplitude, %0d crossing, %0d trim and %0d offset lines",
                   path, count[0], count[1], count[2], count[3], count[4], count[5], count[6], count[7]);
        if (!(vrefp > vrefn && fold_range > 0.0 && pole >= 0.0))
            $fatal(1, "gibfold_model: references, fold range or pole out of range in %0s", path);
    endtask

    // -----------------------------------------------------------------------
    // Ladder
    // -----------------------------------------------------------------------

    // VREFP - VREFN spans 34 LSB
    function automatic real lsb();
        return (vrefp - vrefn) / 34.0;
    endfunction

    function automatic real tap(int t);
        return vrefn + (t + 2) * (vrefp - vrefn) / SEGMENTS;
    endfunction

    // Transition j is the tap pair (j, 64 - j), in LSB of differential input.
    // Transitions -2 and 66 are the end pair, VREFN against VREFP.
    real ladder [69];

    function automatic real reference(int j);
        return ladder[j + 2];
    endfunction

    // -----------------------------------------------------------------------
    // Folders and division
    // -----------------------------------------------------------------------

    // Square-law pair, fully switched at one fold range
    function automatic real pair(real overdrive);
        real u;
        u = overdrive / fold_range;
        if (u >= 1.0)
            return 1.0;
        if (u <= -1.0)
            return -1.0;
        return u * $sqrt(2.0 - u * u);
    endfunction

    // Folder f: alternate pairs at 2 + 4f + 16p. Folders 1 and 2 hold their
    // balancing pair switched; folders 0 and 3 take the ladder's end pair.
    function automatic real folder(int f, real x);
        real sum;
        sum = (f == 1 || f == 2) ? -1.0 : 0.0;
        for (int p = 0; p < 4; p++)
            sum += ((p % 2) ? -1.0 : 1.0) * pair(x - reference(2 + 4 * f + 16 * p));
        if (f == 0)
            sum += pair(x - reference(66));
        if (f == 3)
            sum -= pair(x - reference(-2));
        return amplitude[f] * sum;
    endfunction

    // Signal k = 4f + i: (4 - i, i) units of folders f and f + 1, folder 3
    // into folder 0 crossed
    function automatic real divided(int k, real x);
        int  f, i;
        real next;
        f = k / 4;
        i = k % 4;
        next = (f == 3) ? -folder(0, x) : folder(f + 1, x);
        return ((4 - i) * folder(f, x) + i * next) / 4.0;
    endfunction

    // -----------------------------------------------------------------------
    // Front-end crossing errors
    // -----------------------------------------------------------------------

    // Crossing of signal k nearest to x, among transitions FIRST to LAST
    function automatic int nearest_crossing(int k, real x);
        int p, j;
        p = $rtoi($floor((x + 30.0 - k) / 16.0 + 0.5));
        j = 2 + k + 16 * p;
        while (j < FIRST)
            j += 16;
        while (j > LAST)
            j -= 16;
        return j;
    endfunction

    // Each fold segment is moved so that its crossing lands where the
    // transistors put it. The model's own systematic error is taken out
    // first, so that it is not counted twice.
    function automatic real signal(int k, real x);
        int j;
        j = nearest_crossing(k, x);
        return divided(k, x - (crossing_error[j - FIRST] - nominal_error[j - FIRST]));
    endfunction

    function automatic int comparator_of(int j);
        return ((j - 2) % COMPARATORS + COMPARATORS) % COMPARATORS;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Level nearest transition j, within the window, where signal k (or its
    // comparator's decision) changes sign, or 1e9 when it does not
    function automatic real crossing_level(int k, int j, int code, bit shifted, real window);
        real pitch, lower, upper, middle, best;
        real here, ahead, x;
        pitch = 0.125;
        best = 1.0e9;
        for (int n = 0; n < $rtoi(2.0 * window / pitch); n++) begin
            x     = reference(j) - window + n * pitch;
            here  = level_function(k, x, code, shifted);
            ahead = level_function(k, x + pitch, code, shifted);
            if ((here <= 0.0) != (ahead <= 0.0)) begin
                lower = x;
                upper = x + pitch;
                repeat (40) begin
                    middle = (lower + upper) / 2.0;
                    if ((level_function(k, middle, code, shifted) <= 0.0) == (here <= 0.0))
                        lower = middle;
                    else
                        upper = middle;
                end
                middle = (lower + upper) / 2.0;
                if (magnitude(middle - reference(j)) < magnitude(best - reference(j)))
                    best = middle;
            end
        end
        return best;
    endfunction

    function automatic real level_function(int k, real x, int code, bit shifted);
        if (!shifted)
            return divided(k, x);
        return decision(k, signal(k, x), code);
    endfunction

    // vvp evaluates the folder equations too slowly for an 8,192-sample sine
    // at 25 input events a period, so every signal is tabulated at start and
    // interpolated. At 0.02 LSB the interpolation error is below 1e-4 LSB.
    localparam real TABLE_FROM   = -40.0;
    localparam real TABLE_PITCH  = 0.02;
    localparam int  TABLE_POINTS = 4001;

    real signal_table [COMPARATORS * TABLE_POINTS];

    // -----------------------------------------------------------------------
    // Comparators and trim
    // -----------------------------------------------------------------------

    function automatic real decision(int k, real current, int code);
        return current + trim_current[k * TRIM_CODES + code] - offset[k];
    endfunction

    // Static trip level of transition j at a trim code, in LSB
    function automatic real trip_level(int j, int code);
        return crossing_level(comparator_of(j), j, code, 1'b1, 4.0);
    endfunction

    // -----------------------------------------------------------------------
    // Set-up
    // -----------------------------------------------------------------------

    initial begin
        string path;
        real   level;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "gibfold_model: no +model_params=FILE given");
        read_parameters(path);
        for (int j = -2; j <= 66; j++)
            ladder[j + 2] = (tap(j) - tap(64 - j)) / lsb();
        for (int j = FIRST; j <= LAST; j++) begin
            level = crossing_level(comparator_of(j), j, 0, 1'b0, 2.0);
            if (level > 1.0e6)
                $fatal(1, "gibfold_model: signal %0d does not cross near transition %0d", comparator_of(j), j);
            nominal_error[j - FIRST] = level - reference(j);
        end
        for (int k = 0; k < COMPARATORS; k++)
            for (int n = 0; n < TABLE_POINTS; n++)
                signal_table[k * TABLE_POINTS + n] = signal(k, TABLE_FROM + n * TABLE_PITCH);
        ready = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Paths to the comparators
    // -----------------------------------------------------------------------

    // The slower path takes the skew as a pure delay
    real fine_input   = 0.0;
    real coarse_input = 0.0;

    always @(vin) begin
        fine_input   <= #(skew > 0.0 ? skew : 0.0) vin;
        coarse_input <= #(skew < 0.0 ? -skew : 0.0) vin;
    end

    // Folder bandwidth: one pole on every folded signal and on the coarse
    // level. The input is taken as linear between its events.
    real     drive  [COMPARATORS];
    real     state  [COMPARATORS];
    real     coarse_drive;
    real     coarse_state;
    realtime fine_updated;
    realtime coarse_updated;
    bit      fine_started   = 1'b0;
    bit      coarse_started = 1'b0;

    function automatic real first_order_hold(real y, real u0, real u1, real h);
        real a, slope;
        if (pole == 0.0)
            return u1;
        if (h <= 0.0)
            return y;
        a = $exp(-h / pole);
        slope = (u1 - u0) / h;
        return u1 - slope * pole + (y - u0 + slope * pole) * a;
    endfunction

    function automatic real held(real y, real u, real h);
        if (pole == 0.0)
            return u;
        return u + (y - u) * $exp(-h / pole);
    endfunction

    // One exponential an event serves all sixteen signals. The table lookup
    // and the hold are written out, because function calls dominate vvp's
    // time here.
    always @(fine_input) begin
        real x, u, h, a, slope, position, fraction;
        int  n;
        wait (ready);
        x = fine_input / lsb();
        h = $realtime - fine_updated;
        a = (pole > 0.0 && h > 0.0) ? $exp(-h / pole) : 0.0;
        position = (x - TABLE_FROM) / TABLE_PITCH;
        n = $rtoi($floor(position));
        if (n < 0)
            n = 0;
        if (n > TABLE_POINTS - 2)
            n = TABLE_POINTS - 2;
        fraction = position - n;
        for (int k = 0; k < COMPARATORS; k++) begin
            u = signal_table[k * TABLE_POINTS + n] * (1.0 - fraction) + signal_table[k * TABLE_POINTS + n + 1] * fraction;
            if (!fine_started || pole == 0.0) begin
                state[k] = u;
            end else if (h > 0.0) begin
                slope = (u - drive[k]) / h;
                state[k] = u - slope * pole + (state[k] - drive[k] + slope * pole) * a;
            end
            drive[k] = u;
        end
        fine_updated = $realtime;
        fine_started = 1'b1;
    end

    always @(coarse_input) begin
        real x;
        wait (ready);
        x = coarse_input / lsb();
        coarse_state = coarse_started ? first_order_hold(coarse_state, coarse_drive, x, $realtime - coarse_updated) : x;
        coarse_drive = x;
        coarse_updated = $realtime;
        coarse_started = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Decisions on the rising edge, held for the period
    // -----------------------------------------------------------------------

    logic [15:0] decisions  = '0;
    logic        hi_decided = 1'b0;
    logic        lo_decided = 1'b0;

    always @(posedge clk) begin
        real a, level;
        if (fine_started) begin
            a = pole > 0.0 ? $exp(-($realtime - fine_updated) / pole) : 0.0;
            for (int k = 0; k < COMPARATORS; k++)
                decisions[k] <= drive[k] + (state[k] - drive[k]) * a
                                + trim_current[k * TRIM_CODES + trim[5 * k +: 5]] - offset[k] > 0.0;
        end
        if (coarse_started) begin
            level = held(coarse_state, coarse_drive, $realtime - coarse_updated);
            hi_decided <= level > reference(MSB_HI);
            lo_decided <= level > reference(MSB_LO);
        end
    end

    wire [15:0] comparators = decisions;
    wire        msb_hi      = hi_decided;
    wire        msb_lo      = lo_decided;

    // -----------------------------------------------------------------------
    // Encoder
    // -----------------------------------------------------------------------

    gibfold_encoder encoder (
        .clk         (clk),
        .rst_n       (rst_n),
        .comparators (comparators),
        .msb_hi      (msb_hi),
        .msb_lo      (msb_lo),
        .code        (code)
    );

endmodule
