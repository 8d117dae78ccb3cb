// ------------------------------------------------------------------
// sacvco_cal.sv  start-up band search by counting div_clk
// ------------------------------------------------------------------

module sacvco_cal (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        div_clk,
    input  logic [11:0] target,
    output logic [3:0]  band,
    output logic [11:0] count,
    output logic        busy,
    output logic        done
);

    localparam int WINDOW = 1024;
    localparam int SETTLE = 16;
    // The enable takes up to three div_clk periods to stop the counter
    // (under 20 ns at the slowest div_clk), so the count is read 8
    // reference cycles (51 ns) after the enable falls.
    localparam int DRAIN  = 8;
    localparam int WINDOWS = 5;

    // ------------------------------------------------------------ resets
    // Asserted at once, released on each domain's own clock.
    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_reset_sync <= '0;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_sync <= '0;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // ------------------------------------------------------------ counter
    logic        enable;
    logic [11:0] div_count;

    cal_counter counter (
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .enable  (enable),
        .count   (div_count)
    );

    // ------------------------------------------------------------ search
    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DRAINING,
        DECIDING,
        COMPARING,
        CHOOSING
    } state_t;

    state_t      state;
    logic [10:0] timer;
    logic [3:0]  trial;
    logic [3:0]  result;
    logic [2:0]  slot;
    logic        keep;
    logic [3:0]  decided;
    logic        pair_known;
    logic        upper_nearer;
    logic [3:0]  fifth_code;

    // every count, with its code
    logic        entry_valid [WINDOWS];
    logic [3:0]  entry_code  [WINDOWS];
    logic [11:0] entry_count [WINDOWS];

    // counts of the result and of the code above it
    logic        lower_known;
    logic        upper_known;
    logic [11:0] lower_count;
    logic [11:0] upper_count;
    logic [11:0] lower_distance;
    logic [11:0] upper_distance;

    always_comb begin
        lower_known = 1'b0;
        upper_known = 1'b0;
        lower_count = '0;
        upper_count = '0;
        for (int i = 0; i < WINDOWS; i++) begin
            if (entry_valid[i] && entry_code[i] == result) begin
                lower_known = 1'b1;
                lower_count = entry_count[i];
            end
            if (entry_valid[i] && entry_code[i] == result + 4'd1) begin
                upper_known = 1'b1;
                upper_count = entry_count[i];
            end
        end
    end

    assign lower_distance = (lower_count > target) ? lower_count - target
                                                   : target - lower_count;
    assign upper_distance = (upper_count > target) ? upper_count - target
                                                   : target - upper_count;

    // successive approximation, bit 3 first
    assign keep    = (count <= target);
    assign decided = keep ? trial : trial & ~(4'b0001 << (3 - slot[1:0]));

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            trial        <= 4'b1000;
            result       <= '0;
            slot         <= '0;
            enable       <= 1'b0;
            count        <= '0;
            band         <= 4'b1000;
            busy         <= 1'b0;
            done         <= 1'b0;
            pair_known   <= 1'b0;
            upper_nearer <= 1'b0;
            fifth_code   <= '0;
            for (int i = 0; i < WINDOWS; i++) begin
                entry_valid[i] <= 1'b0;
                entry_code[i]  <= '0;
                entry_count[i] <= '0;
            end
        end else begin
            case (state)

                IDLE: begin
                    if (start) begin
                        state  <= SETTLING;
                        timer  <= '0;
                        trial  <= 4'b1000;
                        result <= '0;
                        slot   <= '0;
                        band   <= 4'b1000;
                        busy   <= 1'b1;
                        done   <= 1'b0;
                        for (int i = 0; i < WINDOWS; i++)
                            entry_valid[i] <= 1'b0;
                    end
                end

                SETTLING: begin
                    timer <= timer + 11'd1;
                    if (timer == SETTLE - 1) begin
                        state  <= COUNTING;
                        timer  <= '0;
                        enable <= 1'b1;
                    end
                end

                COUNTING: begin
                    timer <= timer + 11'd1;
                    if (timer == WINDOW - 1) begin
                        state  <= DRAINING;
                        timer  <= '0;
                        enable <= 1'b0;
                    end
                end

                // The counter holds once the enable has fallen through its
                // synchroniser, so the bus is static when it is sampled.
                DRAINING: begin
                    timer <= timer + 11'd1;
                    if (timer == DRAIN - 1) begin
                        state <= DECIDING;
                        timer <= '0;
                        count <= div_count;
                    end
                end

                DECIDING: begin
                    entry_valid[slot] <= 1'b1;
                    entry_code[slot]  <= trial;
                    entry_count[slot] <= count;
                    slot              <= slot + 3'd1;
                    if (slot == 3'd3) begin
                        result <= decided;
                        state  <= COMPARING;
                    end else if (slot == 3'd4) begin
                        state  <= COMPARING;
                    end else begin
                        trial <= decided | (4'b0100 >> slot[1:0]);
                        band  <= decided | (4'b0100 >> slot[1:0]);
                        state <= SETTLING;
                    end
                end

                // The stored counts are compared a cycle ahead of the choice,
                // because the lookup, both distances and the choice together
                // miss one reference period at the slow corner.
                COMPARING: begin
                    pair_known   <= (result == 4'd15) || (lower_known && upper_known);
                    upper_nearer <= (result != 4'd15) && (upper_distance < lower_distance);
                    fifth_code   <= lower_known ? result + 4'd1 : result;
                    state        <= CHOOSING;
                end

                // Band 15 has nothing above it. Otherwise the nearer of the
                // result and the code above it is kept, the result on a
                // tie, after a fifth window for the one not yet counted.
                CHOOSING: begin
                    if (pair_known) begin
                        if (upper_nearer) begin
                            result <= result + 4'd1;
                            band   <= result + 4'd1;
                        end else begin
                            band   <= result;
                        end
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        trial <= fifth_code;
                        band  <= fifth_code;
                        state <= SETTLING;
                    end
                end

                default: state <= IDLE;

            endcase
        end
    end

endmodule
