// ------------------------------------------------------------------
// logic_reset_tb.sv  unknown outputs of sacvco_cal after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real REF_PERIOD = 6.4;
    localparam real DIV_PERIOD = 4.9;
    localparam int  TIMEOUT    = 6000;

    logic        clk_ref = 1'b0;
    logic        div_clk = 1'b0;
    logic        div_running = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [11:0] target = 12'd1300;
    logic [3:0]  band;
    logic [11:0] count;
    logic        busy;
    logic        done;

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;
    always #(DIV_PERIOD / 2) if (div_running) div_clk = ~div_clk;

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

    // ------------------------------------------------------------ monitor

    // Outputs are sampled on every reference edge and on every change,
    // from just after the first reset onwards.
    bit checking = 0;
    int unknowns = 0;

    task automatic sample(input string moment);
        if (^{band, count, busy, done} === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("UNKNOWN at %.1f ns (%0s): band %b, count %b, busy %b, done %b",
                         $realtime, moment, band, count, busy, done);
        end
    endtask

    always @(posedge clk_ref or negedge clk_ref)
        if (checking)
            sample("reference edge");

    always @(band or count or busy or done)
        if (checking)
            sample("output change");

    // ------------------------------------------------------------ steps

    task automatic search(input string name);
        int cycles;

        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(negedge clk_ref);
            cycles++;
        end
        if (done !== 1'b1)
            $fatal(1, "%0s: the search did not finish, so the outputs were not exercised", name);
    endtask

    initial begin

        // power-up with the VCO still silent
        #(5.0);
        rst_n = 1'b0;
        #(0.1);
        checking = 1;
        #(40.0);
        rst_n = 1'b1;
        #(60.0);
        div_running = 1'b1;
        repeat (8) @(negedge clk_ref);

        search("search after power-up");

        // reset mid-count, off both clock edges
        @(negedge clk_ref);
        target = 12'd600;
        start  = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (1500) @(negedge clk_ref);
        #(1.7);
        rst_n = 1'b0;
        #(13.3);
        rst_n = 1'b1;
        repeat (8) @(negedge clk_ref);

        // reset with the VCO stopped and start held through its release
        div_running = 1'b0;
        #(3.3);
        rst_n = 1'b0;
        start = 1'b1;
        #(20.0);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        start = 1'b0;
        div_running = 1'b1;
        repeat (8) @(negedge clk_ref);

        search("search after the last reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
