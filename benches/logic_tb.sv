// ------------------------------------------------------------------
// logic_tb.sv  self-checking bench of sacvco_cal around the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    parameter TYPICAL_TABLE = "tests/cases/model_table_typical.txt";
    parameter FAST_TABLE    = "tests/cases/model_table_fast.txt";

    localparam real REF_PERIOD = 6.4;
    localparam int  DIVIDE     = 64;
    localparam int  SETTLE     = 16;
    localparam int  WINDOW     = 1024;
    localparam int  DRAIN      = 8;
    localparam int  PASS       = SETTLE + WINDOW + DRAIN;
    localparam int  TIMEOUT    = 6 * PASS;
    localparam int  MAX_VISITS = 8;

    // A count can be one edge off the table's, and the model's time step
    // adds a fraction of a count, so each count is held to 1.5 counts and
    // a target within 1.5 counts of a tie accepts either band.
    localparam real COUNT_SLACK = 1.5;

    // ------------------------------------------------------------ rig

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start;
    logic [11:0] target;
    logic [3:0]  band;
    logic [11:0] count;
    logic        busy;
    logic        done;
    logic        div_clk;
    logic        div_typical;
    logic        div_fast;
    real         vtune;
    real         frequency [2];
    real         amplitude [2];
    int          corner;

    string       corner_name [2] = '{"typical", "fast"};
    real         tune_low    [2];
    real         tune_middle [2];
    real         expected    [2][16];
    int          failures = 0;

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    sacvco_model #(.TABLE(TYPICAL_TABLE)) model_typical (
        .band      (band),
        .vtune     (vtune),
        .div_out   (div_typical),
        .frequency (frequency[0]),
        .amplitude (amplitude[0])
    );

    sacvco_model #(.TABLE(FAST_TABLE)) model_fast (
        .band      (band),
        .vtune     (vtune),
        .div_out   (div_fast),
        .frequency (frequency[1]),
        .amplitude (amplitude[1])
    );

    // Both corners run side by side, and the counter listens to one of
    // them. The selection only changes while the logic is idle.
    assign div_clk = (corner == 1) ? div_fast : div_typical;

    // fine tune held at the hold level during calibration
    assign vtune = (busy === 1'b1) ? tune_middle[corner] : tune_low[corner];

    sacvco_cal dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .div_clk (div_clk),
        .target  (target),
        .band    (band),
        .count   (count),
        .busy    (busy),
        .done    (done)
    );

    task automatic fail(input string text);
        failures++;
        $display("FAIL %0s %0s", corner_name[corner], text);
    endtask

    // ------------------------------------------------------------ tables

    // The middle tune point is the hold level, where the bench holds
    // vtune, so each band's count follows from its f_mid_hz column.
    task automatic read_table(input int index, input string path);
        reg [8*512-1:0] line;
        string          word;
        int             fd, fields, number, line_number;
        bit             seen [16];
        bit             tune_seen;
        real            low, middle, high, gain, swing;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open the model table %0s", path);
        tune_seen   = 0;
        line_number = 0;
        foreach (seen[band_index])
            seen[band_index] = 0;

        while ($fgets(line, fd) > 0) begin
            line_number++;
            word = "";
            if ($sscanf(line, "%s", word) <= 0 || word.substr(0, 0) == "#")
                continue;
            if (word == "vtune") begin
                fields = $sscanf(line, "vtune %f %f %f", low, middle, high);
                if (fields != 3 || tune_seen)
                    $fatal(1, "%0s:%0d: unreadable vtune line", path, line_number);
                if (!(low < middle && middle < high))
                    $fatal(1, "%0s:%0d: the vtune points do not rise", path, line_number);
                tune_low[index]    = low;
                tune_middle[index] = middle;
                tune_seen          = 1;
            end else if (word == "band") begin
                fields = $sscanf(line, "band %d %f %f %f %f %f", number, low, middle, high, gain, swing);
                if (fields != 6 || number < 0 || number > 15 || seen[number])
                    $fatal(1, "%0s:%0d: unreadable band line", path, line_number);
                expected[index][number] = middle * WINDOW * REF_PERIOD * 1e-9 / DIVIDE;
                seen[number]            = 1;
            end else begin
                $fatal(1, "%0s:%0d: unknown line", path, line_number);
            end
        end
        $fclose(fd);

        if (!tune_seen)
            $fatal(1, "%0s: no vtune line", path);
        foreach (seen[band_index])
            if (!seen[band_index])
                $fatal(1, "%0s: band %0d missing", path, band_index);
    endtask

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    // ------------------------------------------------------------ expectation

    // The search is replayed on the table's counts, and the band is the
    // nearest of all sixteen by count, ties to the lower.
    int  plan_codes [MAX_VISITS];
    int  plan_windows;
    int  plan_fifth;
    int  plan_result;
    int  accept_low;
    int  accept_high;
    bit  plan_clear;

    function automatic bit planned(input int code);
        for (int index = 0; index < plan_windows; index++)
            if (plan_codes[index] == code)
                return 1;
        return 0;
    endfunction

    task automatic plan(input int target_value);
        int  code, trial, nearest;
        real best;

        code         = 0;
        plan_windows = 0;
        plan_clear   = 1;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            plan_codes[plan_windows++] = trial;
            if (distance(expected[corner][trial], target_value) < COUNT_SLACK)
                plan_clear = 0;
            if (expected[corner][trial] <= target_value)
                code = trial;
        end
        plan_result = code;

        // fifth window
        plan_fifth = -1;
        if (code != 15 && !planned(code))
            plan_fifth = code;
        else if (code != 15 && !planned(code + 1))
            plan_fifth = code + 1;
        if (plan_fifth >= 0) begin
            plan_codes[plan_windows++] = plan_fifth;
            if (distance(expected[corner][plan_fifth], target_value) < COUNT_SLACK)
                plan_clear = 0;
        end

        // nearest band, with the tie zone
        nearest = 0;
        best    = distance(expected[corner][0], target_value);
        for (int code_index = 1; code_index < 16; code_index++)
            if (distance(expected[corner][code_index], target_value) < best) begin
                nearest = code_index;
                best    = distance(expected[corner][code_index], target_value);
            end
        accept_low  = nearest;
        accept_high = nearest;
        if (nearest > 0 && distance(expected[corner][nearest - 1], target_value) - best <= 2 * COUNT_SLACK)
            accept_low = nearest - 1;
        if (nearest < 15 && distance(expected[corner][nearest + 1], target_value) - best <= 2 * COUNT_SLACK)
            accept_high = nearest + 1;
    endtask

    function automatic int between(input int lower, input real share);
        return $rtoi(expected[corner][lower]
                     + share * (expected[corner][lower + 1] - expected[corner][lower]) + 0.5);
    endfunction

    // ------------------------------------------------------------ search

    int seen_codes  [MAX_VISITS + 1];
    int seen_counts [MAX_VISITS + 1];
    int seen_windows;
    int busy_cycles;

    task automatic pulse_start(input int target_value);
        @(negedge clk_ref);
        target = target_value;
        start  = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
    endtask

    // Each band change while busy closes a window, whose count is on the
    // bus by then. The last window closes when busy falls.
    task automatic watch_search(input string name, output bit finished);
        finished     = 0;
        seen_windows = 0;
        busy_cycles  = 1;
        if (busy !== 1'b1 || done !== 1'b0)
            fail($sformatf("%0s: busy %b and done %b after start", name, busy, done));
        seen_codes[0] = band;

        while (busy === 1'b1 && busy_cycles < TIMEOUT) begin
            @(negedge clk_ref);
            if (busy === 1'b1)
                busy_cycles++;
            if (busy === 1'b1 && done !== 1'b0)
                fail($sformatf("%0s: done %b while busy", name, done));
            if (busy === 1'b1 && band !== seen_codes[seen_windows] && seen_windows < MAX_VISITS) begin
                seen_counts[seen_windows] = count;
                seen_windows++;
                seen_codes[seen_windows] = band;
            end
        end

        if (busy === 1'b1) begin
            fail($sformatf("%0s: still busy after %0d reference cycles", name, busy_cycles));
            return;
        end
        if (busy !== 1'b0 || done !== 1'b1) begin
            fail($sformatf("%0s: busy %b and done %b at the end of the search", name, busy, done));
            return;
        end
        seen_counts[seen_windows] = count;
        seen_windows++;
        finished = 1;
    endtask

    function automatic string seen_text();
        string text = "";
        for (int index = 0; index < seen_windows; index++)
            text = {text, $sformatf(" %0d", seen_codes[index])};
        return text;
    endfunction

    function automatic string plan_text();
        string text = "";
        for (int index = 0; index < plan_windows; index++)
            text = {text, $sformatf(" %0d", plan_codes[index])};
        return text;
    endfunction

    function automatic int seen_count_of(input int code);
        for (int index = 0; index < seen_windows; index++)
            if (seen_codes[index] == code)
                return seen_counts[index];
        return -1;
    endfunction

    // ------------------------------------------------------------ checks

    task automatic check_search(input string name, input int target_value);
        bit    finished;
        int    chosen, own, trial, own_choice, lower_count, upper_count, fifth;
        string accepted;

        plan(target_value);
        if (!plan_clear)
            fail($sformatf("%0s: target %0d lies within %.1f counts of a band visited, so the case cannot be checked",
                           name, target_value, COUNT_SLACK));

        pulse_start(target_value);
        watch_search(name, finished);
        if (!finished) begin
            apply_reset();
            return;
        end
        chosen = band;

        // codes visited, fifth window included
        if (seen_text() != plan_text())
            fail($sformatf("%0s: target %0d visited%0s, expected%0s",
                           name, target_value, seen_text(), plan_text()));
        fifth = (seen_windows == 5) ? seen_codes[4] : -1;
        if (fifth != plan_fifth)
            fail($sformatf("%0s: fifth window on code %0d, expected %0d (-1 for none)", name, fifth, plan_fifth));

        // each count against the table
        for (int index = 0; index < seen_windows; index++)
            if (distance(seen_counts[index], expected[corner][seen_codes[index]]) > COUNT_SLACK)
                fail($sformatf("%0s: band %0d counted %0d, the table gives %.1f",
                               name, seen_codes[index], seen_counts[index], expected[corner][seen_codes[index]]));

        // band against the table
        accepted = $sformatf("band %0d", accept_low);
        if (accept_high != accept_low)
            accepted = $sformatf("band %0d or %0d", accept_low, accept_high);
        if (chosen < accept_low || chosen > accept_high)
            fail($sformatf("%0s: target %0d chose band %0d, expected %0s", name, target_value, chosen, accepted));
        else if (accept_low != accept_high)
            $display("NOTE %0s %0s: target %0d lies within %.1f counts of the tie between bands %0d and %0d, so either is accepted, and band %0d was chosen",
                     corner_name[corner], name, target_value, COUNT_SLACK, accept_low, accept_high, chosen);

        // search replayed on the counts that the logic itself measured
        own = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = own | (1 << bit_index);
            if (seen_count_of(trial) >= 0 && seen_count_of(trial) <= target_value)
                own = trial;
        end
        lower_count = seen_count_of(own);
        upper_count = (own == 15) ? -1 : seen_count_of(own + 1);
        own_choice  = own;
        if (lower_count >= 0 && upper_count >= 0
            && distance(upper_count, target_value) < distance(lower_count, target_value))
            own_choice = own + 1;
        if (chosen != own_choice)
            fail($sformatf("%0s: chose band %0d, but its own counts give band %0d (%0d for band %0d, %0d for band %0d)",
                           name, chosen, own_choice, lower_count, own, upper_count, own + 1));

        // length of the search, up to two control cycles a window
        if (busy_cycles < seen_windows * PASS || busy_cycles > seen_windows * (PASS + 2) + 2)
            fail($sformatf("%0s: busy for %0d reference cycles over %0d windows", name, busy_cycles, seen_windows));

        // result held
        repeat (16) @(negedge clk_ref);
        if (band !== chosen || busy !== 1'b0 || done !== 1'b1)
            fail($sformatf("%0s: band %0d, busy %b, done %b after the search, expected band %0d held",
                           name, band, busy, done, chosen));
    endtask

    task automatic apply_reset();
        @(negedge clk_ref);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
    endtask

    // Reset lands mid-count, off both clock edges, and the search that
    // follows must start clean.
    task automatic check_reset(input string name, input int target_value);
        bit finished;

        pulse_start(target_value);
        repeat (PASS + PASS / 2) @(negedge clk_ref);
        #(1.3);
        rst_n = 1'b0;
        #(0.5);
        if (busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("%0s: busy %b and done %b during reset", name, busy, done));
        repeat (3) @(negedge clk_ref);
        #(2.1);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        if (busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("%0s: busy %b and done %b after reset", name, busy, done));
        check_search({name, " after reset"}, target_value);
    endtask

    // ------------------------------------------------------------ cases

    initial begin
        read_table(0, TYPICAL_TABLE);
        read_table(1, FAST_TABLE);

        corner = 0;
        start  = 1'b0;
        target = '0;
        rst_n  = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        for (int index = 0; index < 2; index++) begin
            corner = index;
            repeat (4) @(negedge clk_ref);

            check_search("bit 0 kept",                between(5, 0.7));
            check_search("bit 0 kept, lower chosen",  between(9, 0.3));
            check_search("bit 0 rejected, C counted", between(10, 0.3));
            check_search("bit 0 rejected, C not counted", between(0, 0.7));
            check_search("target below band 0",
                         $rtoi(expected[corner][0] - (expected[corner][1] - expected[corner][0]) / 2));
            check_search("result 15",
                         $rtoi(expected[corner][15] + 0.3 * (expected[corner][15] - expected[corner][14])));
            check_search("near tie",                  between(7, 0.5));
            check_reset("reset mid-search",           between(0, 0.3));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
