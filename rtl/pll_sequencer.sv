// -----------------------------------------------------------------------------
// pll_sequencer.sv  Start-up, calibration and monitor sequencer
// -----------------------------------------------------------------------------

module pll_sequencer (
    input  logic        ckr,
    input  logic        rst,

    // Fields
    input  logic        enable,
    input  logic        preset_start,
    input  logic        hold,
    input  logic        monitor_request,
    input  logic        trim_enable,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [6:0]  cb_preset,
    input  logic [19:0] fbi_preset,
    input  logic [9:0]  alpha_field,
    input  logic [15:0] beta_field,
    input  logic [10:0] mu_field,
    input  logic [10:0] mu_start,
    input  logic [15:0] mu_cycles,
    input  logic [2:0]  gear_top,
    input  logic [15:0] gear_cycles,
    input  logic [15:0] monitor_min,
    input  logic [15:0] monitor_max,

    // Loop
    input  logic        bb,
    input  logic [13:0] div_count,
    input  logic [9:0]  fine_integral,
    input  logic [9:0]  alpha_now,
    input  logic [17:0] g,
    input  logic        g_limit,
    input  logic        window_bad,
    input  logic        slipped,
    input  logic        lock,

    // Controls
    output logic [3:0]  state,
    output logic [6:0]  cb,
    output logic        force_code,
    output logic [9:0]  forced,
    output logic        dsm_run,
    output logic [1:0]  modulus_select,
    output logic        filter_run,
    output logic        filter_load,
    output logic [23:0] filter_load_value,
    output logic [2:0]  gear,
    output logic        lms_run,
    output logic        lms_load,
    output logic        lms_track,
    output logic        lms_coarse,
    output logic        lms_acquire,
    output logic [10:0] mu_now,
    output logic        lock_run,
    output logic        trim_run,
    output logic        trim_load,
    output logic [9:0]  alpha_value,
    output logic [15:0] beta_value,

    // Status
    output logic        cal_fail,
    output logic [3:0]  fail_cause,
    output logic        monitor_taken,
    output logic [15:0] monitor_step,
    output logic        monitor_done,
    output logic        monitor_fail,
    output logic [15:0] kdco_count
);

    // -------------------------------------------------------------------------
    // States and timing
    // -------------------------------------------------------------------------

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] SETTLE  = 4'd1;
    localparam logic [3:0] BAND    = 4'd2;
    localparam logic [3:0] FLL     = 4'd3;
    localparam logic [3:0] GAIN    = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LMS     = 4'd6;
    localparam logic [3:0] TRACK   = 4'd7;
    localparam logic [3:0] MONITOR = 4'd8;
    localparam logic [3:0] HELD    = 4'd9;
    localparam logic [3:0] FAIL    = 4'd10;

    localparam logic [1:0] FRACTIONAL = 2'd0;
    localparam logic [1:0] INTEGER    = 2'd1;
    localparam logic [1:0] SIXTEEN    = 2'd2;

    localparam logic [3:0] BAND_RAILED  = 4'd1;
    localparam logic [3:0] THREE_HOPS   = 4'd2;
    localparam logic [3:0] G_RAILED     = 4'd3;
    localparam logic [3:0] FLL_OPEN     = 4'd4;
    localparam logic [3:0] NO_GAIN      = 4'd5;
    localparam logic [3:0] DRIFT_RAILED = 4'd6;

    localparam logic [15:0] SETTLE_CYCLES  = 16'd50;
    localparam logic [15:0] COUNT_SETTLE   = 16'd8;
    localparam logic [15:0] FLL_WINDOW     = 16'd256;
    localparam logic [15:0] GAIN_WINDOW    = 16'd384;
    localparam logic [15:0] MONITOR_WINDOW = 16'd4096;
    localparam logic [3:0]  FLL_WINDOWS    = 4'd15;

    // An acquire gear is left once 16 to 48 decisions were high in each of
    // the last two 64-cycle blocks, which a slipping phase shows at most once
    // as it passes zero, or after eight times its length. A count of sign
    // changes fails here while a large DTC gain error turns bb into long runs.
    localparam logic [6:0] CAPTURE_LOW  = 7'd16;
    localparam logic [6:0] CAPTURE_HIGH = 7'd48;

    // alpha in 1/32 LSB from the gain counts, 32 * 0.25 MHz / (11.63 kHz per count)
    localparam logic [15:0] ALPHA_NUMERATOR = 16'd688;
    localparam logic [15:0] MIN_GAIN_COUNT  = 16'd8;

    localparam logic [9:0] FINE_LOW     = 10'd64;
    localparam logic [9:0] FINE_HIGH    = 10'd960;
    localparam logic [9:0] FINE_MID     = 10'd512;
    localparam logic [9:0] MONITOR_LOW  = 10'd256;
    localparam logic [9:0] MONITOR_HIGH = 10'd768;

    // Integral within 8 LSB of either end counts as railed
    localparam logic [9:0] RAIL_LOW  = 10'd8;
    localparam logic [9:0] RAIL_HIGH = 10'd1015;

    // A relock's FLL leaves the code at least 192 LSB from either end, and
    // its top gear keeps the proportional step within 192 LSB (6144 in
    // 1/32 LSB), so the step is not clipped at an end.
    localparam logic signed [17:0] RELOCK_LOW  = 18'sd192;
    localparam logic signed [17:0] RELOCK_HIGH = 18'sd832;
    localparam logic [16:0]        RELOCK_KICK = 17'd6144;

    logic [15:0] timer;
    logic [16:0] timer_next;
    logic [2:0]  step;
    logic [9:0]  fine;
    logic [13:0] count_start;
    logic [13:0] kdco_held;
    logic [13:0] monitor_held;
    logic        multiplying;
    logic [15:0] product;
    logic [1:0]  hops;
    logic [3:0]  windows;
    logic        returning;
    logic        resumed;
    logic        retried;
    logic        load_pending;
    logic        load_preset;
    logic [6:0]  approximation;
    logic        first_gear;
    logic [2:0]  gear_now;
    logic [10:0] mu_reg;
    logic [5:0]  ones;
    logic        balanced;
    logic        captured;
    logic [17:0] baseline;
    logic [2:0]  repeats;
    logic signed [18:0] g_difference;
    logic [17:0] g_ones;
    logic        g_moved_far;
    logic        relocking;
    logic        pulling_in;
    logic        relocked;
    logic        low_block;
    logic        high_block;

    // -------------------------------------------------------------------------
    // Counts
    // -------------------------------------------------------------------------

    logic [13:0]        counted;
    logic [15:0]        count_length;
    logic               count_end;
    logic               product_step;
    logic               product_ready;
    logic [15:0]        multiplicand;
    logic [7:0]         multiplier;
    logic [24:0]        band_target;
    logic signed [16:0] band_excess;
    logic               band_low;
    logic signed [16:0] excess_last;
    logic               band_mixed;
    logic signed [17:0] band_sum;
    logic               band_farther;
    logic signed [16:0] fll_error;
    logic               fll_close;
    logic signed [7:0]  fll_clipped;
    logic signed [17:0] fll_fine;
    logic [13:0]        gain_count;

    // Counts in 14 bits
    // The longest count, 4096 cycles at modulus 16, reaches 16,384 only
    // with the DCO at 16 GHz, so the counter's low 14 bits give every
    // difference that the sequencer takes.
    assign counted    = div_count - count_start;
    assign timer_next = {1'b0, timer} + 17'd1;

    always_comb begin
        case (state)
            BAND:    count_length = (step < 3'd4) ? 16'd128 : 16'd256;
            FLL:     count_length = FLL_WINDOW;
            GAIN:    count_length = GAIN_WINDOW;
            default: count_length = MONITOR_WINDOW;
        endcase
    end
    assign count_end = timer == COUNT_SETTLE + count_length;

    // Products of a band or FLL count
    // The count is held in count_start when it ends, and its product is
    // formed by shift and add, a bit of the multiplier an edge, MSB first.
    // The decision waits the eight edges, which also keeps the Gray count
    // off the products. The FLL's clipped error enters signed, and its
    // product of at most 127 * 93 stays within 16 bits.
    assign product_step  = multiplying && timer[2:0] != 3'd0;
    assign product_ready = multiplying && timer[2:0] == 3'd0;
    assign multiplicand  = (state == BAND) ? {2'd0, count_start} : 16'(fll_clipped);
    assign multiplier    = (state == BAND) ? {3'd0, n_int} : {1'b0, 7'(n_int) * 7'd3};

    // Shift and add, also the trial subtraction of the alpha division
    logic        dividing;
    logic [15:0] product_shifted;
    logic [15:0] product_addend;
    logic [16:0] product_next;

    assign dividing        = state == GAIN;
    assign product_shifted = {product[14:0], dividing && ALPHA_NUMERATOR[4'd15 - timer[3:0]]};
    assign product_addend  = dividing ? ~{2'd0, kdco_held} : multiplier[3'd7 - timer[2:0]] ? multiplicand : 16'd0;
    assign product_next    = {1'b0, product_shifted} + {1'b0, product_addend} + {16'd0, dividing};

    // FLL step of 3 * n_int fine LSB per count, about 3/4 of one count at nominal K_DCO
    assign fll_error     = $signed({3'd0, count_start}) - $signed({1'b0, FLL_WINDOW});
    assign fll_close     = fll_error >= -17'sd1 && fll_error <= 17'sd1;
    assign fll_clipped   = (fll_error > 17'sd127) ? 8'sd127 : (fll_error < -17'sd127) ? -8'sd127 : fll_error[7:0];

    // Band count against K * N / M at M = n_int, compared as count * M against K * N
    // The target is in units of 2^-9 count, and its integer part less the
    // product, held in 16 bits far beyond any band count, gives the side.
    assign band_target = (step < 3'd4) ? {4'd0, n_int, frac} : {3'd0, n_int, frac, 1'b0};

    // Product adder, the band's excess or the FLL's next code
    logic [16:0]        product_base;
    logic signed [17:0] product_sum;

    assign product_base     = (state == BAND) ? {1'b0, band_target[24:9]} : {7'd0, fine};
    assign product_sum      = $signed({1'b0, product_base}) - $signed({{2{state == FLL && product[15]}}, product});
    assign band_excess      = product_sum[16:0];
    assign band_low         = !band_excess[16];
    assign fll_fine         = product_sum;

    // Baseline adder, the band pair's compare or the movement of g
    // The band errors are 512 * excess + fraction, with one fraction for
    // both. On one side of the target the excesses compare, and across it
    // their sum with the fraction's upper bit does, a sum of zero going by
    // the lower bits.
    logic [18:0]        baseline_side;
    logic [18:0]        baseline_operand;
    logic               baseline_add;
    logic signed [18:0] baseline_sum;

    assign excess_last      = $signed(baseline[16:0]);
    assign band_mixed       = band_excess[16] ^ excess_last[16];
    assign baseline_side    = (state == BAND) ? 19'(band_excess) : {1'b0, g};
    assign baseline_operand = (state == BAND) ? 19'(excess_last) : {1'b0, baseline};
    assign baseline_add     = state == BAND && band_mixed;
    assign baseline_sum     = $signed(baseline_side)
                            + $signed(baseline_add ? baseline_operand : ~baseline_operand)
                            + $signed({18'd0, baseline_add ? band_target[8] : 1'b1});
    assign band_sum         = baseline_sum[17:0];
    assign band_farther     = band_excess[16] ? band_sum[17] || (band_sum == '0 && !(band_mixed && band_target[7:0] != '0))
                                              : !band_sum[17];
    assign g_difference     = baseline_sum;

    // Band hops of the FLL
    // A cold start hops when the next code would pass 64 or 960. A relock
    // takes the step of a closing window as well, because a count within
    // one can hide an error of nearly two (150 LSB at tt), and it hops on
    // any code outside its narrower range, so it never closes on a railed
    // code.
    logic fll_up;
    logic fll_down;
    logic fll_done;

    assign fll_up   = relocking ? fll_fine > RELOCK_HIGH : !fll_close && fll_fine > 18'sd960;
    assign fll_down = relocking ? fll_fine < RELOCK_LOW : !fll_close && fll_fine < 18'sd64;
    assign fll_done = fll_close && !fll_up && !fll_down;

    assign gain_count           = counted - product[13:0];
    assign kdco_count           = {2'd0, kdco_held};
    assign monitor_step         = {2'd0, monitor_held};
    assign g_ones               = g_difference[17:0] ^ {18{g_difference[18]}};
    assign g_moved_far          = {g_ones, 1'b1} > {5'd0, mu_reg, 2'd0, !g_difference[18]};

    // Gains for the trim
    // The quotient is built in approximation, like the band before it. A
    // gain count below 8 fails, so the quotient is at most 86 and the
    // remainder stays below the numerator. The trim takes these on trim_load
    // alone, the edge after the gain counts or after a disable.
    logic [6:0] alpha_counted;

    assign alpha_counted = (approximation == '0) ? 7'd1 : approximation;
    assign alpha_value   = (state == IDLE) ? alpha_field : {3'd0, alpha_counted};
    assign beta_value    = (state == IDLE) ? beta_field : {6'd0, {alpha_counted, 3'd0} + {2'd0, alpha_counted, 1'b0}};

    // Rail of the fine integral, now and over a whole 64-cycle block
    logic at_low;
    logic at_high;
    logic block_railed;
    logic relock_fails;
    logic hop_first;

    assign at_low       = fine_integral < RAIL_LOW;
    assign at_high      = fine_integral > RAIL_HIGH;
    assign block_railed = timer[5:0] == 6'd63 && (low_block && at_low || high_block && at_high);
    assign relock_fails = at_low ? cb == 7'd0 : cb == 7'd127;
    assign hop_first    = state == TRACK && block_railed;

    // Band steps by one
    // The final pair of the search is an odd band and the one below or
    // above it, so the other band of the pair is one step back toward the
    // first, whose side of the target the excess kept.
    logic       cb_up;
    logic [6:0] cb_stepped;

    always_comb begin
        case (state)
            BAND:    cb_up = step == 3'd6 || excess_last[16];
            FLL:     cb_up = fll_up;
            default: cb_up = !at_low;
        endcase
    end
    assign cb_stepped = cb_up ? cb + 7'd1 : cb - 7'd1;

    // Top gear after a relock
    // The trim can raise alpha threefold at ss, where gear_top would put a
    // step of 360 LSB on the code, clipped at the nearer end, and that bias
    // rails the integral again. The gear is taken down until the step fits.
    logic [2:0] relock_gear;

    always_comb begin
        relock_gear = (gear_top < 3'd3) ? gear_top : 3'd3;
        for (int shift = 4; shift < 8; shift++)
            if (3'(shift) <= gear_top && ({7'd0, alpha_now} << shift) <= RELOCK_KICK)
                relock_gear = 3'(shift);
    end

    // Relock paths
    // The first top-gear pull-in after the FLL or a preset may sweep the
    // integral through a rail, so a railed block counts only after it. A
    // count slip in track means an error of 0.8 % or more, beyond what the
    // top gear captures from a slipping phase, so it is counted in the FLL.
    logic relock_now;

    always_comb begin
        case (state)
            ACQUIRE: relock_now = block_railed && !pulling_in;
            LMS:     relock_now = (block_railed || slipped) && !g_limit;
            TRACK:   relock_now = (block_railed || slipped) && !g_limit;
            default: relock_now = 1'b0;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            state         <= IDLE;
            timer         <= '0;
            step          <= '0;
            cb            <= 7'd64;
            fine          <= FINE_MID;
            count_start   <= '0;
            multiplying   <= 1'b0;
            product       <= '0;
            hops          <= '0;
            windows       <= '0;
            returning     <= 1'b0;
            resumed       <= 1'b0;
            retried       <= 1'b0;
            load_pending  <= 1'b0;
            load_preset   <= 1'b0;
            approximation <= '0;
            first_gear    <= 1'b0;
            gear_now      <= '0;
            mu_reg        <= '0;
            ones          <= '0;
            balanced      <= 1'b0;
            captured      <= 1'b0;
            baseline      <= '0;
            repeats       <= '0;
            relocking     <= 1'b0;
            pulling_in    <= 1'b0;
            relocked      <= 1'b0;
            low_block     <= 1'b0;
            high_block    <= 1'b0;
            trim_load     <= 1'b0;
            cal_fail      <= 1'b0;
            fail_cause    <= '0;
            monitor_held  <= '0;
            monitor_done  <= 1'b0;
            monitor_fail  <= 1'b0;
            monitor_taken <= 1'b0;
            kdco_held     <= '0;
        end else begin
            timer         <= timer_next[15:0];
            load_pending  <= 1'b0;
            load_preset   <= 1'b0;
            trim_load     <= 1'b0;
            monitor_taken <= 1'b0;

            // Integral at a rail over the block so far
            if (timer[5:0] == 6'd0) begin
                low_block  <= at_low;
                high_block <= at_high;
            end else begin
                low_block  <= low_block && at_low;
                high_block <= high_block && at_high;
            end

            // High decisions over 64-cycle blocks
            // The blocks count in acquire alone. Decisions from the gain counts
            // or from before a return would otherwise fill the first block and
            // could pass a top gear that never captured. Each block starts
            // with the timer's low bits at 0, so ones holds at most 63.
            if (state != ACQUIRE) begin
                balanced <= 1'b0;
                captured <= 1'b0;
                ones     <= '0;
            end else if (timer[5:0] == 6'd63) begin
                balanced <= {1'b0, ones} + {6'd0, bb} >= CAPTURE_LOW && {1'b0, ones} + {6'd0, bb} <= CAPTURE_HIGH;
                captured <= balanced && {1'b0, ones} + {6'd0, bb} >= CAPTURE_LOW && {1'b0, ones} + {6'd0, bb} <= CAPTURE_HIGH;
                ones     <= '0;
            end else
                ones <= ones + {5'd0, bb};
            // Count held for its product
            multiplying <= (state == BAND || state == FLL) && (count_end || product_step);
            if (timer == COUNT_SETTLE)
                count_start <= div_count;
            else if (count_end)
                count_start <= counted;
            if (count_end)
                product <= '0;
            else if (product_step)
                product <= product_next[15:0];

            if (!enable) begin
                state       <= IDLE;
                timer       <= '0;
                cb          <= cb_preset;
                trim_load   <= 1'b1;

            // Relock through the FLL from a railed integral
            // g, alpha, beta and the trim are kept, and the windows count
            // afresh because a warming die can need a relock every few
            // milliseconds. A rail found in track while the loop followed a
            // drift starts one band toward it with the fine code centred.
            // Elsewhere the phase was slipping and the integral can rail on
            // either side, so the FLL first counts at the railed code.
            end else if (relock_now) begin
                timer     <= '0;
                windows   <= '0;
                retried   <= 1'b0;
                resumed   <= 1'b1;
                returning <= returning || state == TRACK;
                if (!hop_first) begin
                    state     <= FLL;
                    relocking <= 1'b1;
                    fine      <= fine_integral;
                end else if (relock_fails) begin
                    state      <= FAIL;
                    fail_cause <= DRIFT_RAILED;
                end else begin
                    state     <= FLL;
                    relocking <= 1'b1;
                    fine      <= FINE_MID;
                    cb        <= cb_stepped;
                end
            end else begin
                case (state)

                    // Start
                    IDLE: begin
                        timer      <= '0;
                        step       <= '0;
                        hops       <= '0;
                        windows    <= '0;
                        returning  <= 1'b0;
                        resumed    <= 1'b0;
                        relocking  <= 1'b0;
                        relocked   <= 1'b0;
                        cal_fail   <= 1'b0;
                        fail_cause <= '0;
                        if (preset_start) begin
                            load_pending <= 1'b1;
                            load_preset  <= 1'b1;
                            state        <= hold ? HELD : ACQUIRE;
                            gear_now     <= gear_top;
                            pulling_in   <= 1'b1;
                        end else begin
                            state <= SETTLE;
                            cb    <= 7'd64;
                            fine  <= FINE_MID;
                        end
                    end

                    HELD: begin
                        timer <= '0;
                        if (!hold) begin
                            load_pending <= 1'b1;
                            load_preset  <= 1'b1;
                            state        <= ACQUIRE;
                            gear_now     <= gear_top;
                            pulling_in   <= 1'b1;
                        end
                    end

                    // Settle starts with the timer at zero, so its low bits suffice.
                    SETTLE: begin
                        if (timer[5:0] == 6'(SETTLE_CYCLES - 16'd1)) begin
                            state         <= BAND;
                            timer         <= '0;
                            step          <= '0;
                            approximation <= '0;
                            cb            <= 7'd64;
                        end
                    end

                    // Binary search of the band, then the nearer of the two bands
                    // around the target
                    BAND: begin
                        if (product_ready) begin
                            timer <= '0;
                            if (step < 3'd6) begin
                                approximation <= band_low ? cb : approximation;
                                cb            <= (band_low ? cb : approximation) | (7'd32 >> step);
                                step          <= step + 3'd1;
                            end else if (step == 3'd6) begin
                                baseline <= 18'(band_excess);
                                step     <= 3'd7;
                                if (!band_low)
                                    cb <= approximation;
                                else if (cb != 7'd127)
                                    cb <= cb_stepped;
                                else begin
                                    state   <= FLL;
                                    fine    <= FINE_MID;
                                    hops    <= '0;
                                    windows <= '0;
                                end
                            end else begin
                                if (band_farther)
                                    cb <= cb_stepped;
                                state   <= FLL;
                                fine    <= FINE_MID;
                                hops    <= '0;
                                windows <= '0;
                            end
                        end
                    end

                    // Fine FLL on the count of divider edges with the modulator running
                    FLL: begin
                        if (product_ready) begin
                            timer   <= '0;
                            windows <= windows + 4'd1;
                            // A relock's hops are bounded by the window limit and
                            // the band ends, because a supply step can need more
                            // than two.
                            if (fll_up || fll_down) begin
                                if ((fll_up && cb == 7'd127) || (fll_down && cb == 7'd0)) begin
                                    state      <= FAIL;
                                    fail_cause <= relocking ? DRIFT_RAILED : BAND_RAILED;
                                end else if (hops == 2'd2 && !relocking) begin
                                    state      <= FAIL;
                                    fail_cause <= THREE_HOPS;
                                end else begin
                                    hops <= hops + 2'd1;
                                    cb   <= cb_stepped;
                                    fine <= FINE_MID;
                                end
                            end else if (fll_done && relocking) begin
                                load_pending <= 1'b1;
                                fine         <= fll_fine[9:0];
                                state        <= ACQUIRE;
                                gear_now     <= relock_gear;
                                relocking    <= 1'b0;
                                relocked     <= 1'b1;
                            end else if (fll_done) begin
                                state <= GAIN;
                                step  <= '0;
                            end else
                                fine <= fll_fine[9:0];
                            if (windows == FLL_WINDOWS - 4'd1 && !fll_done) begin
                                state      <= FAIL;
                                fail_cause <= FLL_OPEN;
                            end
                        end
                    end

                    // Gain counts at modulus 16 at the ends of the fine bank,
                    // then alpha = 688 / count by restoring division
                    GAIN: begin
                        if (step == 3'd0 && count_end) begin
                            timer       <= '0;
                            product     <= {2'd0, counted};
                            step        <= 3'd1;
                        end else if (step == 3'd1 && count_end) begin
                            timer      <= '0;
                            kdco_held  <= gain_count;
                            if (gain_count < 14'(MIN_GAIN_COUNT)) begin
                                state      <= FAIL;
                                fail_cause <= NO_GAIN;
                            end else
                                step <= 3'd2;
                        end else if (step == 3'd2) begin
                            product       <= product_next[16] ? product_next[15:0] : product_shifted;
                            approximation <= {approximation[5:0], product_next[16]};
                            if (timer[3:0] == 4'd15)
                                step <= 3'd3;
                        end else if (step == 3'd3) begin
                            trim_load    <= 1'b1;
                            load_pending <= 1'b1;
                            state        <= ACQUIRE;
                            gear_now     <= gear_top;
                            pulling_in   <= 1'b1;
                            timer        <= '0;
                        end
                    end

                    // Gear steps of the loop
                    // A return whose x8 gear ends by its time limit, without
                    // capture, starts once more from the top gear, because a
                    // slipping phase at x8 gives no frequency information and
                    // track would then hold the error.
                    ACQUIRE: begin
                        if (gear_cycles == '0 || (timer[5:0] == 6'd63 && {timer_next[16:6], 6'd0} >= {1'b0, gear_cycles}
                                                  && (captured || {timer[15:6], 6'h3f} >= {gear_cycles[12:0], 3'd0}))) begin
                            timer      <= '0;
                            captured   <= 1'b0;
                            balanced   <= 1'b0;
                            pulling_in <= 1'b0;
                            if (gear_now > 3'd3 && gear_cycles != '0)
                                gear_now <= 3'd3;
                            else if (returning && !captured && !retried && gear_top > 3'd3
                                     && gear_cycles != '0) begin
                                gear_now <= relocked ? relock_gear : gear_top;
                                retried  <= 1'b1;
                            end else begin
                                retried    <= 1'b0;
                                relocked   <= 1'b0;
                                gear_now   <= (returning || gear_cycles == '0) ? 3'd0 : gear_now;
                                mu_reg     <= returning ? mu_field : mu_start;
                                first_gear <= 1'b1;
                                state      <= returning ? TRACK : LMS;
                                baseline   <= g;
                                repeats    <= '0;
                            end
                        end
                    end

                    // LMS gears, halving mu down to its field
                    // The first gear runs with the filter still at x8. A preset
                    // of g up to 85 % off moves the mean DTC delay by tens of
                    // picoseconds while it trains, a ramp that the x1 steps
                    // follow only with a large frequency overshoot.
                    // A bad lock window in lms means the phase was never
                    // captured, so the gears start again.
                    // A gear is repeated, up to seven times, while g still
                    // moves by more than mu/64 codes over it, about 1.5 times
                    // the spread of its dither once converged.
                    LMS: begin
                        if (g_limit) begin
                            state      <= FAIL;
                            fail_cause <= G_RAILED;
                        end else if (window_bad) begin
                            state    <= ACQUIRE;
                            gear_now <= gear_top;
                            timer    <= '0;
                        end else if (mu_cycles == '0 || timer_next[15:0] == mu_cycles) begin
                            timer    <= '0;
                            baseline <= g;
                            if (g_moved_far && repeats != 3'd7 && mu_cycles != '0)
                                repeats <= repeats + 3'd1;
                            else if ({1'b0, mu_reg[10:1]} > mu_field && mu_cycles != '0) begin
                                mu_reg     <= mu_reg >> 1;
                                first_gear <= 1'b0;
                                repeats    <= '0;
                                gear_now   <= '0;
                            end else begin
                                mu_reg   <= mu_field;
                                state    <= TRACK;
                                gear_now <= '0;
                            end
                        end
                    end

                    // A bad window in track resumes at x8 with the tracking mu,
                    // so one window never puts the top gear's steps on the
                    // output. A second bad window before lock is back means
                    // the phase runs away faster than x8 captures, so that
                    // resumes at the top gear, as a monitor return does. Both
                    // keep g and the trim. A count slip relocks through the FLL.
                    TRACK: begin
                        mu_reg <= mu_field;
                        if (lock)
                            resumed <= 1'b0;
                        if (g_limit) begin
                            state      <= FAIL;
                            fail_cause <= G_RAILED;
                        end else if (window_bad) begin
                            state     <= ACQUIRE;
                            gear_now  <= (gear_top > 3'd3 && !resumed) ? 3'd3 : gear_top;
                            resumed   <= 1'b1;
                            returning <= 1'b1;
                            timer     <= '0;
                        end else if (monitor_request) begin
                            state         <= MONITOR;
                            step          <= '0;
                            timer         <= '0;
                            monitor_taken <= 1'b1;
                        end
                    end

                    // Mean fine step from two counts at modulus 16, 4096 cycles each
                    MONITOR: begin
                        if (step == 3'd0 && count_end) begin
                            timer       <= '0;
                            product     <= {2'd0, counted};
                            step        <= 3'd1;
                        end else if (step == 3'd1 && count_end) begin
                            monitor_held <= gain_count;
                            monitor_done <= 1'b1;
                            monitor_fail <= {2'd0, gain_count} < monitor_min || {2'd0, gain_count} > monitor_max;
                            returning    <= 1'b1;
                            state        <= ACQUIRE;
                            gear_now     <= gear_top;
                            timer        <= '0;
                        end
                    end

                    default: begin
                        timer    <= '0;
                        cal_fail <= 1'b1;
                    end
                endcase
            end

            // A pending request hides the last result until its own run ends.
            if (monitor_request)
                monitor_done <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Controls
    // -------------------------------------------------------------------------

    always_comb begin
        force_code        = 1'b0;
        forced            = fine;
        dsm_run           = 1'b1;
        modulus_select    = FRACTIONAL;
        filter_run        = 1'b0;
        filter_load       = load_pending;
        filter_load_value = (load_preset || state == IDLE || state == HELD) ? {fbi_preset, 4'd0} : {fine, 14'd0};
        gear              = gear_now;
        lms_run           = 1'b0;
        lms_load          = 1'b0;
        lms_track         = 1'b0;
        lms_coarse        = state == LMS && first_gear;
        lms_acquire       = 1'b0;
        mu_now            = mu_reg;
        lock_run          = 1'b0;
        trim_run          = 1'b0;

        case (state)
            IDLE: begin
                dsm_run           = 1'b0;
                modulus_select    = INTEGER;
                filter_load       = 1'b1;
                lms_load          = 1'b1;
            end
            HELD: begin
                filter_load       = 1'b1;
                lms_load          = 1'b1;
                lock_run          = 1'b1;
            end
            SETTLE, BAND: begin
                force_code        = 1'b1;
                filter_load       = 1'b1;
                dsm_run        = 1'b0;
                modulus_select = INTEGER;
                lms_load       = 1'b1;
            end
            FLL: begin
                force_code        = 1'b1;
                filter_load       = 1'b1;
                lms_load          = !relocking;
            end
            GAIN: begin
                force_code     = step < 3'd2;
                forced         = (step == 3'd0) ? FINE_LOW : FINE_HIGH;
                dsm_run        = 1'b0;
                modulus_select = SIXTEEN;
                lms_load       = 1'b1;
                filter_load    = step < 3'd3;
            end
            // The x8 gear of a start trains g on the shift alone. At slow
            // fractions the preset's error of g puts a sawtooth of up to 0.9
            // of a DCO period on the DTC delay, and with an accumulator period
            // of two or three capture blocks it can hold the gear to its time
            // limit. A return keeps mu_reg, because the LMS registers its step
            // an edge ahead and the first update in track would otherwise
            // take a step of mu_start.
            ACQUIRE: begin
                filter_run  = !load_pending;
                lms_run     = gear_now <= 3'd3 && !returning && gear_cycles != '0;
                lms_acquire = 1'b1;
                lms_coarse  = 1'b1;
                if (lms_run)
                    mu_now = mu_start;
            end
            LMS: begin
                filter_run = 1'b1;
                lms_run    = 1'b1;
                lock_run   = 1'b1;
            end
            TRACK: begin
                filter_run = 1'b1;
                lms_run    = 1'b1;
                lms_track  = 1'b1;
                lock_run   = 1'b1;
                trim_run   = trim_enable;
            end
            MONITOR: begin
                force_code     = 1'b1;
                forced         = (step == 3'd0) ? MONITOR_LOW : MONITOR_HIGH;
                dsm_run        = 1'b0;
                modulus_select = SIXTEEN;
            end
            default: begin
                dsm_run = 1'b1;
            end
        endcase
    end

endmodule
