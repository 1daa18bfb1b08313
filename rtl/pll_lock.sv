// -----------------------------------------------------------------------------
// pll_lock.sv  Lock detector from the bang-bang sign statistics
// -----------------------------------------------------------------------------

module pll_lock (
    input  logic        ckr,
    input  logic        rst,
    input  logic        run,
    input  logic        count_slips,
    input  logic        bb,
    input  logic [11:0] fbi_quarter,
    input  logic [15:0] div_count,
    input  logic [9:0]  lock_sum,
    input  logic [9:0]  loss_sum,
    output logic        lock,
    output logic        lock_lost,
    output logic        window_bad,
    output logic        slipped
);

    // Quarters of 256 cycles, judged at every quarter end: lock over the
    // last two, loss over the last four
    localparam logic [10:0] MIN_TRANSITIONS = 11'd16;
    localparam logic [11:0] MAX_DRIFT       = 12'd16;

    logic [7:0]         cycle;
    logic [1:0]         filled;
    logic               bb_last;
    logic [15:0]        count_start;

    // Quarter in progress
    logic signed [9:0]  quarter;
    logic [8:0]         toggles;
    logic [11:0]        fbi_start;
    logic [11:0]        fbi_pair_start;

    // The three quarters before it, newest first
    logic [2:0][9:0]    past_sum;
    logic [2:0][8:0]    past_toggles;
    logic [2:0]         past_slip;
    logic               past_uneven;

    // Slip path
    // With the modulator running, exactly one divider edge falls in each
    // reference cycle on average, so 256 cycles hold 255 to 257 edges.
    logic        quarter_end;
    logic [15:0] counted;
    logic        slip_now;

    assign quarter_end = cycle == 8'hFF;
    assign counted     = div_count - count_start;
    assign slip_now    = count_slips && quarter_end && (counted < 16'd255 || counted > 16'd257);

    // Quarter totals with this cycle's decision
    logic signed [9:0] quarter_next;
    logic [8:0]        toggles_next;
    logic [9:0]        quarter_size;
    logic              uneven_now;

    assign quarter_next = bb ? quarter + 10'sd1 : quarter - 10'sd1;
    assign toggles_next = toggles + {8'd0, bb != bb_last};
    assign quarter_size = quarter_next[9] ? 10'(-quarter_next) : quarter_next;

    // A phase ramping through zero, as with a filter frozen off frequency,
    // can balance two quarters that each hold one sign, so each quarter is
    // held to lock_sum as well.
    assign uneven_now = quarter_size > lock_sum;

    // Lock test over the last two quarters
    // The LMS slew that ends the acquisition leaves the older quarters, so
    // the flag can rise within two quarters of the loop settling.
    logic signed [10:0] pair_sum;
    logic [9:0]         pair_toggles;
    logic [10:0]        pair_size;
    logic [11:0]        drift;
    logic               lock_judged;
    logic               good;

    assign pair_sum     = 11'(quarter_next) + 11'($signed(past_sum[0]));
    assign pair_toggles = 10'(toggles_next) + 10'(past_toggles[0]);
    assign pair_size    = pair_sum[10] ? 11'(-pair_sum) : pair_sum;

    // Integral drift over the two quarters in quarter LSB
    assign drift = (fbi_quarter >= fbi_pair_start) ? fbi_quarter - fbi_pair_start
                                                   : fbi_pair_start - fbi_quarter;

    assign lock_judged = quarter_end && filled != '0;
    assign good        = pair_size <= {1'b0, lock_sum} && pair_toggles >= 10'(MIN_TRANSITIONS)
                         && drift <= MAX_DRIFT && past_slip == '0 && !slip_now
                         && !past_uneven && !uneven_now;

    // Loss test over the last four quarters
    // A slip is judged in its own quarter alone, so a window that still holds
    // an old slip keeps lock low without reporting the slip again.
    logic signed [11:0] window_sum;
    logic [10:0]        window_toggles;
    logic [10:0]        window_size;
    logic               loss_judged;
    logic               bad;

    assign window_sum     = 12'(quarter_next) + 12'($signed(past_sum[0])) + 12'($signed(past_sum[1]))
                          + 12'($signed(past_sum[2]));
    assign window_toggles = 11'(toggles_next) + 11'(past_toggles[0]) + 11'(past_toggles[1])
                          + 11'(past_toggles[2]);
    assign window_size    = window_sum[11] ? 11'(-window_sum) : window_sum[10:0];

    assign loss_judged = quarter_end && filled == 2'd3;
    assign bad         = window_size > {1'b0, loss_sum} || window_toggles < MIN_TRANSITIONS;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            cycle          <= '0;
            filled         <= '0;
            bb_last        <= 1'b0;
            count_start    <= '0;
            quarter        <= '0;
            toggles        <= '0;
            fbi_start      <= '0;
            fbi_pair_start <= '0;
            past_sum       <= '0;
            past_toggles   <= '0;
            past_slip      <= '0;
            past_uneven    <= 1'b0;
            lock           <= 1'b0;
            lock_lost      <= 1'b0;
            window_bad     <= 1'b0;
            slipped        <= 1'b0;
        end else if (!run) begin
            cycle          <= '0;
            filled         <= '0;
            bb_last        <= bb;
            count_start    <= div_count;
            quarter        <= '0;
            toggles        <= '0;
            fbi_start      <= fbi_quarter;
            fbi_pair_start <= fbi_quarter;
            past_slip      <= '0;
            past_uneven    <= 1'b0;
            lock           <= 1'b0;
            window_bad     <= 1'b0;
            slipped        <= 1'b0;
        end else begin
            cycle      <= cycle + 8'd1;
            bb_last    <= bb;
            window_bad <= slip_now || (loss_judged && bad);
            slipped    <= slip_now;

            if (!quarter_end) begin
                quarter <= quarter_next;
                toggles <= toggles_next;
            end else begin
                quarter        <= '0;
                toggles        <= '0;
                count_start    <= div_count;
                fbi_start      <= fbi_quarter;
                fbi_pair_start <= fbi_start;
                past_sum       <= {past_sum[1:0], quarter_next};
                past_toggles   <= {past_toggles[1:0], toggles_next};
                past_slip      <= {past_slip[1:0], slip_now};
                past_uneven    <= uneven_now;
                if (filled != 2'd3)
                    filled <= filled + 2'd1;
            end

            if (slip_now || (loss_judged && bad)) begin
                lock_lost <= lock_lost | lock;
                lock      <= 1'b0;
            end else if (lock_judged && good)
                lock <= 1'b1;
        end
    end

endmodule
