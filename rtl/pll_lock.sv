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
    input  logic [10:0] div_count,
    input  logic [9:0]  lock_sum,
    input  logic [9:0]  loss_sum,
    output logic        lock,
    output logic        lock_lost,
    output logic        window_bad,
    output logic        slipped
);

    // Quarters of 256 cycles, judged at every quarter end: lock over the
    // last two, loss over the last four
    localparam logic [4:0]         MIN_TRANSITIONS = 5'd16;
    localparam logic signed [12:0] MAX_DRIFT       = 13'sd16;

    // The running mean of the window sum has a time constant of 2^6 quarters
    // (16 windows).
    localparam int MEAN_SHIFT = 6;

    logic [7:0]         cycle;
    logic [2:0]         filled;
    logic               bb_last;
    logic [10:0]        count_expected;

    // Quarter in progress
    // A quarter holds 256 decisions, so its Σ(2bb − 1) is even and is kept
    // halved, as the count of high decisions less 128. The pair count starts
    // from the last quarter's half sum, so at the quarter end it holds the
    // half sum of the last two. Sign changes saturate at 16, the only bound
    // that the tests read.
    logic signed [8:0]  half;
    logic signed [9:0]  pair_count;
    logic [4:0]         toggles;
    logic [4:0]         pair_toggles;
    logic [11:0]        fbi_start;
    logic [11:0]        fbi_pair_start;

    // Earlier quarters
    logic               older_fits;
    logic signed [9:0]  pair_mid;
    logic signed [9:0]  pair_old;
    logic [4:0]         pair_toggles_mid;
    logic [4:0]         pair_toggles_old;
    logic [2:0]         past_slip;

    // Pipeline of the judgement: both tests at the quarter end, the verdict
    // two cycles later
    logic               totals_due;
    logic               verdict_due;
    logic               lock_ok;
    logic               loss_bad;

    // Window-sum mean, in 2^-6
    logic signed [17:0] level;

    // Quarter totals with this cycle's decision
    logic              quarter_end;
    logic              toggled;
    logic signed [8:0] half_next;
    logic signed [9:0] pair_next;
    logic [4:0]        toggles_next;
    logic [4:0]        pair_toggles_next;

    assign quarter_end       = cycle == 8'hFF;
    assign toggled           = bb != bb_last;
    assign half_next         = half + 9'(bb);
    assign pair_next         = pair_count + 10'(bb);
    assign toggles_next      = toggles[4] ? toggles : toggles + 5'(toggled);
    assign pair_toggles_next = pair_toggles[4] ? pair_toggles : pair_toggles + 5'(toggled);

    // Slip path
    // In lock each reference cycle holds exactly one divider edge, about
    // 1.9 ns before ckr samples the count, so the count is held to 256 a
    // quarter from the detector's start rather than quarter by quarter. A
    // 0.1 % step at ff slips the phase past the detector's range before the
    // window sum grows, and the running count sees it once the phase has
    // moved by about 2 ns. Each slip starts the count again.
    // Only the low 11 bits of the count are compared. The counter is timed
    // for div at 1.2 GHz, at most 1,229 edges a quarter, so no count can
    // alias to 256 modulo 2048.
    logic        slip_now;
    logic [10:0] count_base;

    assign slip_now   = count_slips && quarter_end && div_count != count_expected;
    assign count_base = (!run || slip_now) ? div_count : count_expected;

    // Integral drift over the two quarters in quarter LSB
    logic signed [12:0] drift;
    logic               steady;

    assign drift  = $signed({1'b0, fbi_quarter}) - $signed({1'b0, fbi_pair_start});
    assign steady = drift >= -MAX_DRIFT && drift <= MAX_DRIFT;

    // Half sum against lock_sum
    // A negative half sum x is taken as its one's complement, −x − 1, so no
    // negation is needed.
    function automatic logic fits(input logic signed [9:0] value, input logic [9:0] limit);
        logic [8:0] size;
        size = value[8:0] ^ {9{value[9]}};
        return value[9] ? {size, 1'b1} < limit : {size, 1'b0} <= limit;
    endfunction

    // Lock test over the last two quarters
    // The LMS slew that ends the acquisition leaves the older quarters, so
    // the flag can rise within two quarters of the loop settling.
    // A phase ramping through zero, as with a filter frozen off frequency,
    // can balance two quarters that each hold one sign, so each quarter is
    // held to lock_sum as well. The older quarter keeps the result of its
    // own quarter end.
    logic newest_fits;
    logic good;

    assign newest_fits = fits(10'(half_next), lock_sum);
    assign good        = fits(pair_next, lock_sum) && newest_fits && older_fits
                         && pair_toggles_next >= MIN_TRANSITIONS && steady
                         && past_slip == '0 && !slip_now;

    // Window totals over the last four quarters
    logic signed [10:0] window_half;
    logic [5:0]         window_toggles;

    assign window_half    = 11'(pair_next) + 11'(pair_old);
    assign window_toggles = 6'(pair_toggles_next) + 6'(pair_toggles_old);

    // Loss test on the window sum less its running mean
    // A steady slew of the integral, such as a warming die asks for, biases
    // the window sum by its slope, and the mean takes that bias out.
    // |W − M| > loss_sum is taken as a sign of loss_sum − |W − M|, with a
    // negative W − M in one's complement as above.
    logic signed [11:0] mean;
    logic signed [12:0] deviation;
    logic [11:0]        deviation_size;
    logic signed [12:0] loss_margin;
    logic               bad;

    assign mean           = 12'(level >>> MEAN_SHIFT);
    assign deviation      = 13'($signed({window_half, 1'b0})) - 13'(mean);
    assign deviation_size = deviation[11:0] ^ {12{deviation[12]}};
    assign loss_margin    = $signed({3'd0, loss_sum}) - $signed({1'b0, deviation_size}) - 13'(deviation[12]);
    assign bad            = window_toggles < 6'(MIN_TRANSITIONS) || loss_margin < 13'sd0;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            cycle            <= '0;
            filled           <= '0;
            bb_last          <= 1'b0;
            count_expected   <= '0;
            half             <= 9'(-128);
            pair_count       <= '0;
            toggles          <= '0;
            pair_toggles     <= '0;
            fbi_start        <= '0;
            fbi_pair_start   <= '0;
            older_fits       <= 1'b0;
            pair_mid         <= '0;
            pair_old         <= '0;
            pair_toggles_mid <= '0;
            pair_toggles_old <= '0;
            past_slip        <= '0;
            totals_due       <= 1'b0;
            verdict_due      <= 1'b0;
            lock_ok          <= 1'b0;
            loss_bad         <= 1'b0;
            level            <= '0;
            lock             <= 1'b0;
            lock_lost        <= 1'b0;
            window_bad       <= 1'b0;
            slipped          <= 1'b0;
        end else if (!run) begin
            cycle            <= '0;
            filled           <= '0;
            bb_last          <= bb;
            count_expected   <= {count_base[10:8] + 3'd1, count_base[7:0]};
            half             <= 9'(-128);
            toggles          <= '0;
            fbi_start        <= fbi_quarter;
            fbi_pair_start   <= fbi_quarter;
            past_slip        <= '0;
            totals_due       <= 1'b0;
            verdict_due      <= 1'b0;
            level            <= '0;
            lock             <= 1'b0;
            window_bad       <= 1'b0;
            slipped          <= 1'b0;
        end else begin
            cycle       <= cycle + 8'd1;
            bb_last     <= bb;
            totals_due  <= quarter_end;
            verdict_due <= totals_due;

            // Quarter end
            // The tests take the counts with this cycle's decision. The
            // first quarter's pair count and the history before the fourth
            // are not read, as filled holds the tests back.
            if (!quarter_end) begin
                half         <= half_next;
                pair_count   <= pair_next;
                toggles      <= toggles_next;
                pair_toggles <= pair_toggles_next;
            end else begin
                half             <= 9'(-128);
                pair_count       <= 10'(half_next) - 10'sd128;
                toggles          <= '0;
                pair_toggles     <= toggles_next;
                count_expected   <= {count_base[10:8] + 3'd1, count_base[7:0]};
                fbi_start        <= fbi_quarter;
                fbi_pair_start   <= fbi_start;
                older_fits       <= newest_fits;
                pair_mid         <= pair_next;
                pair_old         <= pair_mid;
                pair_toggles_mid <= pair_toggles_next;
                pair_toggles_old <= pair_toggles_mid;
                past_slip        <= {past_slip[1:0], slip_now};
                lock_ok          <= filled != 3'd0 && good;
                loss_bad         <= filled >= 3'd3 && bad;
                if (filled >= 3'd3)
                    level <= level + 18'(deviation);
                if (filled != 3'd4)
                    filled <= filled + 3'd1;
            end

            // Verdict
            // A slip is judged in its own quarter alone, so a window that
            // still holds an old slip keeps lock low without reporting the
            // slip again.
            window_bad <= verdict_due && (past_slip[0] || loss_bad);
            slipped    <= verdict_due && past_slip[0];
            if (verdict_due) begin
                if (past_slip[0] || loss_bad) begin
                    lock_lost <= lock_lost | lock;
                    lock      <= 1'b0;
                end else if (lock_ok)
                    lock <= 1'b1;
            end
        end
    end

endmodule
