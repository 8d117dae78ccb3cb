// ------------------------------------------------------------------
// model_tb.sv  band calibration of sacvco_cal around the model
// ------------------------------------------------------------------
`timescale 1ps/1fs

module model_tb;

    parameter      TABLE     = "model_table.txt";
    parameter      TRACE     = "search_trace.txt";
    parameter real VDD_LOGIC = 1.2;
    parameter real HOLD      = 0.546;                                // vtune while busy
    parameter int  GRID      = 121;

    localparam real REFERENCE_PERIOD = 6400.0;                       // ps
    localparam real COUNT_PER_HZ     = 1024.0 / (64.0 * 156.25e6);
    localparam int  TARGETS          = 8;
    localparam real TARGET_LOW       = 12.4e9;
    localparam real TARGET_HIGH      = 13.6e9;
    localparam real GRID_STEP        = 10.0e6;
    localparam int  CAL_CYCLES_MAX   = 20000;                        // about 128 us
    localparam int  SETTLE_STEPS     = 40;
    localparam real RATE_WINDOW      = 1.0e6;                        // ps
    localparam real CHECK_LOW        = 0.35;
    localparam real CHECK_HIGH       = 0.85;
    localparam int  TRACED           = 3;                            // 12.91 GHz

    // ------------------------------------------------------------ design
    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start;
    logic [11:0] target;
    logic [3:0]  band;
    logic [11:0] count;
    logic        busy;
    logic        done;
    logic        div_out;
    real         vtune;
    real         frequency;
    real         amplitude;

    always #(REFERENCE_PERIOD / 2.0) clk_ref = ~clk_ref;

    sacvco_model #(.TABLE(TABLE)) vco (
        .band      (band),
        .vtune     (vtune),
        .div_out   (div_out),
        .frequency (frequency),
        .amplitude (amplitude)
    );

    sacvco_cal cal (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .div_clk (div_out),
        .target  (target),
        .band    (band),
        .count   (count),
        .busy    (busy),
        .done    (done)
    );

    // second model instance, read at the agreement points
    logic [3:0] probe_band = 4'd0;
    real        probe_vtune = 0.0;
    logic       probe_div;
    real        probe_frequency;
    real        probe_amplitude;

    sacvco_model #(.TABLE(TABLE)) probe (
        .band      (probe_band),
        .vtune     (probe_vtune),
        .div_out   (probe_div),
        .frequency (probe_frequency),
        .amplitude (probe_amplitude)
    );

    // ------------------------------------------------------------ checks
    int vtune_errors = 0;
    int phase_errors = 0;
    int rate_errors  = 0;

    always @(vtune)
        if (busy)
            vtune_errors++;

    // Every half period of div_out must lie between 32 cycles at the
    // lowest and at the highest frequency met in it. A phase jump at a
    // change of band or vtune breaks this.
    realtime last_edge = 0.0;
    real     f_least   = 0.0;
    real     f_most    = 0.0;

    always @(frequency) begin
        if (frequency < f_least) f_least = frequency;
        if (frequency > f_most)  f_most  = frequency;
    end

    always @(div_out) begin
        if (last_edge > 0.0 && f_least > 0.0
                && ($realtime - last_edge < 32.0e12 / f_most * (1.0 - 1.0e-9) - 0.002
                 || $realtime - last_edge > 32.0e12 / f_least * (1.0 + 1.0e-9) + 0.002))
            phase_errors++;
        last_edge = $realtime;
        f_least   = frequency;
        f_most    = frequency;
    end

    // ------------------------------------------------------------ trace
    // band and count read back through one search, for the datasheet
    integer  trace;
    logic    tracing = 1'b0;
    realtime traced  = 0.0;

    initial begin
        trace = $fopen(TRACE, "w");
        if (trace == 0)
            $fatal(1, "model_tb: cannot write %0s", TRACE);
        $fdisplay(trace, "# time_s band count");
    end

    always @(band or count or tracing)
        if (tracing)
            $fdisplay(trace, "%.6e %0d %0d", ($realtime - traced) * 1.0e-12, band, count);

    // ------------------------------------------------------------ stimulus
    real     level_low;
    real     level_high;

    // One search for goal (Hz), then vtune settled on the goal within its
    // range, as a loop would. The prescaler rate is checked where rate is
    // set, and the result is printed as a line of kind.
    task automatic calibrate(input string kind, input int index, input real goal,
                             input logic rate, input logic traced_search);
        real     f_at_low;
        real     f_at_high;
        real     f_at_hold;
        real     below;
        real     above;
        real     f_below;
        real     expected;
        realtime started;
        realtime finished;
        int      edges;
        logic    reached;
        logic [3:0] chosen;

        target = $rtoi(goal * COUNT_PER_HZ + 0.5);

        // calibration, vtune at the hold level
        vtune = HOLD;
        @(negedge clk_ref);
        traced  = $realtime;
        tracing = traced_search;
        start = 1'b1;
        @(posedge clk_ref);
        started = $realtime;
        @(negedge clk_ref);
        start    = 1'b0;
        finished = 0.0;
        fork : calibration
            begin
                @(posedge done);
                finished = $realtime;
                disable calibration;
            end
            begin
                repeat (CAL_CYCLES_MAX) @(posedge clk_ref);
                disable calibration;
            end
        join
        if (finished == 0.0) begin
            $display("model_tb: %0s %0d: calibration not done after %0d reference cycles",
                     kind, index, CAL_CYCLES_MAX);
            $finish;
        end
        @(negedge clk_ref);
        tracing   = 1'b0;
        chosen    = band;
        f_at_hold = frequency;

        // vtune settled on the target within its range
        vtune = level_low;
        #1 f_at_low = frequency;
        vtune = level_high;
        #1 f_at_high = frequency;
        reached = (goal - f_at_low) * (goal - f_at_high) <= 0.0;
        if (reached) begin
            below   = level_low;
            above   = level_high;
            f_below = f_at_low;
            for (int step = 0; step < SETTLE_STEPS; step++) begin
                vtune = (below + above) / 2.0;
                #1;
                if ((frequency - goal) * (f_below - goal) > 0.0) begin
                    below   = vtune;
                    f_below = frequency;
                end else begin
                    above = vtune;
                end
            end
        end else begin
            vtune = (f_at_low - goal) ** 2 < (f_at_high - goal) ** 2 ? level_low : level_high;
            #1;
        end

        // prescaler rate at the settled vtune
        if (rate) begin
            edges = 0;
            fork : rate_window
                forever @(posedge div_out) edges++;
                #(RATE_WINDOW) disable rate_window;
            join
            expected = frequency / 64.0 * RATE_WINDOW * 1.0e-12;
            if (edges < expected - 1.0 || edges > expected + 1.0)
                rate_errors++;
        end

        $write("%0s %0d %.6e count %0d band %0d mid %.9e", kind, index, goal, target, chosen,
               f_at_hold);
        $display(" reached %0d vtune %.6f frequency %.9e time_us %.4f", reached, vtune,
                 frequency, (finished - started) * 1.0e-6);
    endtask

    initial begin
        level_low  = 0.1;
        level_high = VDD_LOGIC - 0.1;
        vtune      = HOLD;
        rst_n      = 1'b0;
        start      = 1'b0;
        target     = '0;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        for (int i = 0; i < TARGETS; i++)
            calibrate("target", i, TARGET_LOW + i * (TARGET_HIGH - TARGET_LOW) / (TARGETS - 1),
                      1'b1, i == TRACED);

        // dense grid, without the rate window
        for (int i = 0; i < GRID; i++)
            calibrate("grid", i, TARGET_LOW + i * GRID_STEP, 1'b0, 1'b0);

        // model at the agreement points
        for (int code = 0; code < 16; code++)
            for (int k = 0; k < 2; k++) begin
                probe_band  = code;
                probe_vtune = k == 0 ? CHECK_LOW : CHECK_HIGH;
                #1 $display("point %0d %.4f %.9e", code, probe_vtune, probe_frequency);
            end

        $fclose(trace);
        $display("checks vtune_errors %0d phase_errors %0d rate_errors %0d",
                 vtune_errors, phase_errors, rate_errors);
        $finish;
    end

endmodule
