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

    // Quarters of 256 cycles, judged after every quarter end: lock over the
    // last two, loss over the last four
    localparam logic [10:0] MIN_TRANSITIONS = 11'd16;
    localparam logic [11:0] MAX_DRIFT       = 12'd16;

    // The running mean of the window sum has a time constant of 2^6 quarters
    // (16 windows).
    localparam int MEAN_SHIFT = 6;

    logic [7:0]         cycle;
    logic [2:0]         filled;
    logic               bb_last;
    logic [15:0]        count_start;

    // Quarter in progress
    logic signed [9:0]  quarter;
    logic [8:0]         toggles;
    logic [11:0]        fbi_start;
    logic [11:0]        fbi_pair_start;

    // The last four quarters, newest first
    logic [3:0][9:0]    past_sum;
    logic [3:0][8:0]    past_toggles;
    logic [3:0]         past_slip;
    logic               steady;

    // Pipeline of the judgement: totals one cycle after the quarter end, the
    // verdict one cycle later
    logic               totals_due;
    logic               verdict_due;
    logic               lock_ok;
    logic               loss_due;
    logic               sparse;
    logic               slip_last;
    logic signed [11:0] window;

    // Window-sum mean, in 2^-6
    logic signed [17:0] level;

    // Quarter totals with this cycle's decision
    logic        quarter_end;
    logic signed [9:0] quarter_next;
    logic [8:0]  toggles_next;

    assign quarter_end  = cycle == 8'hFF;
    assign quarter_next = bb ? quarter + 10'sd1 : quarter - 10'sd1;
    assign toggles_next = toggles + {8'd0, bb != bb_last};

    // Slip path
    // In lock each reference cycle holds exactly one divider edge, about
    // 1.9 ns before ckr samples the count, so the count is held to 256 a
    // quarter from the detector's start rather than quarter by quarter. A
    // 0.1 % step at ff slips the phase past the detector's range before the
    // window sum grows, and the running count sees it once the phase has
    // moved by about 2 ns. Each slip starts the count again.
    logic [15:0] counted;
    logic        slip_now;

    assign counted  = div_count - count_start;
    assign slip_now = count_slips && quarter_end && counted != 16'd256;

    // Integral drift over the two quarters in quarter LSB
    logic signed [12:0] drift_signed;
    logic [11:0]        drift;

    assign drift_signed = $signed({1'b0, fbi_quarter}) - $signed({1'b0, fbi_pair_start});
    assign drift        = drift_signed[12] ? 12'(-drift_signed) : drift_signed[11:0];

    // Lock test over the last two quarters
    // The LMS slew that ends the acquisition leaves the older quarters, so
    // the flag can rise within two quarters of the loop settling.
    // A phase ramping through zero, as with a filter frozen off frequency,
    // can balance two quarters that each hold one sign, so each quarter is
    // held to lock_sum as well.
    logic signed [10:0] pair_sum;
    logic [10:0]        pair_size;
    logic [9:0]         newer_size;
    logic [9:0]         older_size;
    logic [9:0]         pair_toggles;
    logic               good;

    assign pair_sum     = 11'($signed(past_sum[0])) + 11'($signed(past_sum[1]));
    assign pair_size    = pair_sum[10] ? 11'(-pair_sum) : pair_sum;
    assign newer_size   = past_sum[0][9] ? 10'(-past_sum[0]) : past_sum[0];
    assign older_size   = past_sum[1][9] ? 10'(-past_sum[1]) : past_sum[1];
    assign pair_toggles = 10'(past_toggles[0]) + 10'(past_toggles[1]);
    assign good         = pair_size <= {1'b0, lock_sum} && newer_size <= lock_sum && older_size <= lock_sum
                          && pair_toggles >= 10'(MIN_TRANSITIONS) && steady && past_slip == '0;

    // Window totals over the last four quarters
    logic signed [11:0] window_sum;
    logic [10:0]        window_toggles;

    assign window_sum     = 12'(pair_sum) + 12'($signed(past_sum[2])) + 12'($signed(past_sum[3]));
    assign window_toggles = 11'(pair_toggles) + 11'(past_toggles[2]) + 11'(past_toggles[3]);

    // Loss test on the window sum less its running mean
    // A steady slew of the integral, such as a warming die asks for, biases
    // the window sum by its slope, and the mean takes that bias out.
    logic signed [11:0] mean;
    logic signed [12:0] deviation;
    logic [12:0]        deviation_size;
    logic               bad;

    assign mean           = 12'(level >>> MEAN_SHIFT);
    assign deviation      = 13'(window) - 13'(mean);
    assign deviation_size = deviation[12] ? 13'(-deviation) : deviation;
    assign bad            = sparse || deviation_size > {3'd0, loss_sum};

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
            steady         <= 1'b0;
            totals_due     <= 1'b0;
            verdict_due    <= 1'b0;
            lock_ok        <= 1'b0;
            loss_due       <= 1'b0;
            sparse         <= 1'b0;
            slip_last      <= 1'b0;
            window         <= '0;
            level          <= '0;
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
            totals_due     <= 1'b0;
            verdict_due    <= 1'b0;
            level          <= '0;
            lock           <= 1'b0;
            window_bad     <= 1'b0;
            slipped        <= 1'b0;
        end else begin
            cycle       <= cycle + 8'd1;
            bb_last     <= bb;
            totals_due  <= quarter_end;
            verdict_due <= totals_due;

            // Quarter end
            if (!quarter_end) begin
                quarter <= quarter_next;
                toggles <= toggles_next;
            end else begin
                quarter        <= '0;
                toggles        <= '0;
                count_start    <= slip_now ? div_count : count_start + 16'd256;
                fbi_start      <= fbi_quarter;
                fbi_pair_start <= fbi_start;
                past_sum       <= {past_sum[2:0], quarter_next};
                past_toggles   <= {past_toggles[2:0], toggles_next};
                past_slip      <= {past_slip[2:0], slip_now};
                steady         <= drift <= MAX_DRIFT;
                if (filled != 3'd4)
                    filled <= filled + 3'd1;
            end

            // Totals
            if (totals_due) begin
                lock_ok   <= filled >= 3'd2 && good;
                loss_due  <= filled == 3'd4;
                sparse    <= window_toggles < MIN_TRANSITIONS;
                slip_last <= past_slip[0];
                window    <= window_sum;
            end

            // Verdict
            // A slip is judged in its own quarter alone, so a window that
            // still holds an old slip keeps lock low without reporting the
            // slip again.
            window_bad <= verdict_due && (slip_last || (loss_due && bad));
            slipped    <= verdict_due && slip_last;
            if (verdict_due) begin
                if (loss_due)
                    level <= level + 18'(deviation);
                if (slip_last || (loss_due && bad)) begin
                    lock_lost <= lock_lost | lock;
                    lock      <= 1'b0;
                end else if (lock_ok)
                    lock <= 1'b1;
            end
        end
    end

endmodule
