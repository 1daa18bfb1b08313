// -----------------------------------------------------------------------------
// pll_trim.sv  Loop-gain calibration by a DTC dither correlated with bb
// -----------------------------------------------------------------------------

module pll_trim (
    input  logic               ckr,
    input  logic               rst,
    input  logic               load,
    input  logic [9:0]         alpha_load,
    input  logic [15:0]        beta_load,
    input  logic               run,
    input  logic               bb,
    input  logic [11:0]        target,
    input  logic [2:0]         dither_size,
    input  logic [15:0]        kdco,
    input  logic [9:0]         g_codes,
    output logic [3:0]         dither,
    output logic [9:0]         alpha,
    output logic [15:0]        beta,
    output logic signed [12:0] rho_sum
);

    // Dither sequence
    // The PRBS runs from reset on every edge, so its sequence is fixed from
    // the first edge after reset. A high bit adds 2n codes to d, which is a
    // dither of +-n codes around a constant offset of n codes.
    logic [22:0] prbs;
    logic        active;
    logic        sign_late;
    logic [2:0]  active_late;

    assign active = run && dither_size != '0;
    assign dither = (active && prbs[22]) ? {dither_size, 1'b0} : 4'd0;

    // Correlation over 1024 decisions for the first three windows, 2048 after
    // The window count is cleared by a load alone, so a return to track keeps
    // the long windows.
    // bb arrives one edge after the code that it met was loaded two edges
    // back, so the sign is taken three edges back. That bit has left the
    // PRBS, and it is rebuilt from taps 2 and 20, which hold it XORed with
    // the tap that the feedback took with it.
    //
    // The window counts its agreeing decisions A, so S is 2A - 2048 in a
    // long window and 2 (2A - 1024) in a short one. S is always even, and
    // half of it is kept.
    logic [10:0]        count;
    logic [1:0]         windows;
    logic               short_window;
    logic               window_end;
    logic [10:0]        agrees;
    logic [11:0]        agrees_next;
    logic [11:0]        agrees_scaled;
    logic signed [11:0] window_half;
    logic signed [11:0] rho_half;
    logic               agree;

    assign sign_late     = prbs[2] ^ prbs[20];
    assign agree         = bb == sign_late;
    assign agrees_next   = {1'b0, agrees} + {11'd0, agree};
    assign agrees_scaled = short_window ? {agrees_next[10:0], 1'b0} : agrees_next;
    assign short_window  = windows != 2'd3;
    assign window_end    = short_window ? count[9:0] == '1 : count == '1;
    assign rho_sum       = {rho_half, 1'b0};

    // =========================================================================
    // Window decision on one shift-add unit
    // =========================================================================

    // rho * alpha * K_DCO * g / n equals 2 pi f_c, so the window sum, scaled
    // to 2048 decisions, times alpha, the gain count and g is compared with
    // target * n * 2^16. The decision runs over the cycles after a window end
    // and lands well before the next one.
    //
    // The unit is a 43-bit register whose top 13 bits take an operand on
    // each step while the whole register shifts right, so 30 steps leave the
    // top's start value plus the operand times the low 30 bits.
    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SUM     = 3'd1;
    localparam logic [2:0] GAIN    = 3'd2;
    localparam logic [2:0] ALPHA   = 3'd3;
    localparam logic [2:0] COMPARE = 3'd4;
    localparam logic [2:0] SCALE_A = 3'd5;
    localparam logic [2:0] SCALE_B = 3'd6;
    localparam logic [2:0] COMMIT  = 3'd7;

    localparam logic [5:0] PRODUCT_STEPS = 6'd29;
    localparam logic [5:0] COMPARE_STEPS = 6'd39;
    localparam logic [5:0] ALPHA_STEPS   = 6'd12;
    localparam logic [5:0] BETA_STEPS    = 6'd15;

    logic [2:0]  phase;
    logic [5:0]  step;
    logic [42:0] shifter;
    logic [9:0]  alpha_base;
    logic [15:0] beta_base;
    logic [12:0] operand;
    logic [13:0] top_sum;
    logic        multiplier_bit;
    logic        scale_bit;
    logic        last_step;

    // Operands
    logic [11:0] sum_positive;
    logic [7:0]  kdco_short;
    logic [12:0] scale_next;

    assign sum_positive = window_half[11] ? 12'd0 : {window_half[10:0], 1'b0};
    assign kdco_short   = (kdco[15:8] != '0) ? 8'hFF : kdco[7:0];

    always_comb begin
        case (phase)
            SUM:     operand = {1'b0, sum_positive};
            GAIN:    operand = {5'd0, kdco_short};
            ALPHA:   operand = {3'd0, alpha};
            SCALE_A: operand = {3'd0, alpha_base};
            SCALE_B: operand = scale_next;
            default: operand = '0;
        endcase
    end

    assign multiplier_bit = (phase == SCALE_A) ? scale_bit : shifter[0];
    assign top_sum        = {1'b0, shifter[42:30]} + ((phase != COMPARE && multiplier_bit) ? {1'b0, operand} : 14'd0);
    assign last_step      = phase == COMPARE ? step == COMPARE_STEPS
                          : phase == SCALE_A ? step == ALPHA_STEPS
                          : phase == SCALE_B ? step == BETA_STEPS : step == PRODUCT_STEPS;

    // Serial compares
    // The product leaves the register LSB first. r = product - goal is formed
    // bit by bit, and each threshold is r plus or minus goal / 2^k, whose
    // sign after 40 bits is the compare. A "<=" test adds the complement,
    // r - x - 1 < 0. goal / 8 is target * n from bit 13 and the coarser
    // shifts follow it through a three-flop delay.
    // target * n is formed serially too. Each step adds the target's bits
    // at 0, 1 and 2 below the current one, gated by the bits of n, to a
    // carry of at most 2.
    logic        target_bit;
    logic [1:0]  target_delay;
    logic [1:0]  goal_carry;
    logic [2:0]  goal_partial;
    logic        goal_eighth;
    logic [2:0]  goal_delay;
    logic        goal_quarter;
    logic        goal_half;
    logic        goal_whole;
    logic [7:0]  carry_in;
    logic [7:0]  carry;
    logic        r_last;
    logic [7:0]  addend_b;
    logic        r_bit;
    logic [7:0]  serial_carry;
    logic        first_bit;

    assign target_bit   = step >= 6'd13 && step <= 6'd24 && target[4'(step - 6'd13)];
    assign goal_partial = {2'd0, target_bit & dither_size[0]} + {2'd0, target_delay[0] & dither_size[1]}
                        + {2'd0, target_delay[1] & dither_size[2]} + {1'b0, goal_carry};
    assign goal_eighth  = goal_partial[0];
    assign goal_quarter = goal_delay[0];
    assign goal_half    = goal_delay[1];
    assign goal_whole   = goal_delay[2];
    assign first_bit    = step == '0;

    // Adder 0 forms r, adders 1 to 7 the tests on r
    assign addend_b = {!goal_whole, !goal_half, !goal_quarter, !goal_eighth,
                       goal_eighth, goal_quarter, goal_half, !goal_whole};
    assign carry_in = first_bit ? 8'd1 : carry;

    always_comb begin
        r_bit           = shifter[0] ^ addend_b[0] ^ carry_in[0];
        serial_carry[0] = shifter[0] & addend_b[0] | carry_in[0] & (shifter[0] ^ addend_b[0]);
        for (int i = 1; i < 8; i++)
            serial_carry[i] = r_bit & addend_b[i] | carry_in[i] & (r_bit ^ addend_b[i]);
    end

    // Signs at the last step
    // The product is below 2^39 and twice the goal below 2^32, so every
    // test lies within +-2^39 and its bit 39 is the sign. Bit 39 of the
    // product and of the goal is zero, so each sign follows from the
    // carries alone, and the step of the scale is taken from the carry flops.
    logic below_1;
    logic below_half;
    logic below_3_4;
    logic below_7_8;
    logic within_9_8;
    logic within_5_4;
    logic within_3_2;
    logic within_2;

    assign r_last = !carry[0];
    assign {within_2, within_3_2, within_5_4, within_9_8,
            below_7_8, below_3_4, below_half, below_1}
        = {{4{!r_last}} ^ carry[7:4], {3{r_last}} ^ carry[3:1], r_last};

    // Gain scale in 4.8, applied to the loaded alpha and beta alike
    // In the short windows the step grows with the error, about half of it
    // in the log, so they come close from a gain-count start a factor of 3
    // off. The long windows step by 1/8 outside 25 % and 1/32 inside, so a
    // noisy window moves the gain little.
    // Once a long window has found the gain within 25 %, a step of 1/8 needs
    // two long windows in a row outside 25 % on the same side. A single
    // window reads the gain with 11 to 17 % of noise, so a settled loop is
    // otherwise stepped by 1/8 every few windows, which moves the bandwidth.
    logic [11:0] scale;
    logic        settled;
    logic        far_low;
    logic        far_high;
    logic        window_low;
    logic        window_high;
    logic        was_low;
    logic        was_high;
    logic        coarse_up;
    logic        coarse_down;

    assign far_low     = below_3_4;
    assign far_high    = !within_5_4;
    assign coarse_up   = !settled || was_low;
    assign coarse_down = !settled || was_high;

    // Scale step: the shift of the scale that is added or taken off
    localparam logic [1:0] DOUBLE  = 2'd0;
    localparam logic [1:0] QUARTER = 2'd1;
    localparam logic [1:0] EIGHTH  = 2'd2;
    localparam logic [1:0] FINE    = 2'd3;

    logic [1:0]  step_shift;
    logic        step_down;
    logic        halve;

    always_comb begin
        halve      = 1'b0;
        step_down  = 1'b0;
        step_shift = FINE;
        if (short_window) begin
            if (below_half)
                step_shift = DOUBLE;
            else if (below_3_4)
                step_shift = QUARTER;
            else if (below_7_8)
                step_shift = EIGHTH;
            else if (!below_1) begin
                step_down = 1'b1;
                if (within_9_8)
                    step_shift = FINE;
                else if (within_3_2)
                    step_shift = EIGHTH;
                else if (within_2)
                    step_shift = QUARTER;
                else
                    halve = 1'b1;
            end
        end else if (far_low && coarse_up)
            step_shift = EIGHTH;
        else if (!below_1) begin
            step_down = 1'b1;
            if (far_high && coarse_down)
                step_shift = EIGHTH;
        end
    end

    // Compare state, then the scale step, then the new scale
    // The serial compare's flops are idle from its last step to the write.
    // Over the alpha steps they hold the scale step and a serial carry, and
    // from then on the new scale. The window's side stays in the top two.
    logic [14:0] serial_state;
    logic [1:0]  held_shift;
    logic        held_halve;
    logic        held_down;
    logic        scale_carry;

    assign {goal_carry, target_delay, goal_delay, carry}    = serial_state;
    assign {window_high, window_low, scale_next}            = serial_state;
    assign {held_shift, held_halve, held_down, scale_carry} = serial_state[4:0];

    // New scale, LSB first
    // The alpha steps take the new scale serially as their multiplier, with
    // the loaded alpha as the operand. The old scale sits in the low bits of
    // the unit, so taps 0 to 5 give its bits at the step and above it, and
    // the new bits enter at bit 18, out of the taps' reach. A subtraction
    // adds the complement with a carry in of 1.
    logic scale_addend;
    logic scale_tap;
    logic scale_term;
    logic scale_carry_next;

    assign scale_addend = held_halve ? shifter[1] : shifter[0];

    always_comb begin
        case (held_shift)
            DOUBLE:  scale_tap = shifter[0];
            QUARTER: scale_tap = shifter[2];
            EIGHTH:  scale_tap = shifter[3];
            default: scale_tap = shifter[5];
        endcase
    end

    assign scale_term       = !held_halve && (scale_tap ^ held_down);
    assign scale_bit        = scale_addend ^ scale_term ^ scale_carry;
    assign scale_carry_next = scale_addend & scale_term | scale_carry & (scale_addend ^ scale_term);

    // New gains
    // The scaling steps start the top at 128 for the rounding and stop after
    // the multiplier's own width, 13 bits of scale or 16 of beta. alpha
    // times 2^8 is taken as the last step shifts it to bit 25, with its
    // overflow in the top's bits 13 to 6. beta times 2^8 sits at bit 22 and
    // overflows when bits 42 to 38 are not all zero.
    // The new alpha and its limit flag wait out the beta steps in bits 26 to
    // 16 of the unit, which the 16 steps never reach and leave at 10 to 0.
    logic [9:0]  alpha_rounded;
    logic        alpha_fits;
    logic [15:0] beta_rounded;
    logic [9:0]  alpha_candidate;
    logic        fits;

    assign alpha_rounded   = {top_sum[5:0], shifter[29:26]};
    assign alpha_fits      = top_sum[13:6] == '0;
    assign beta_rounded    = shifter[37:22];
    assign alpha_candidate = shifter[9:0];
    assign fits            = shifter[10];

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            prbs        <= 23'h5A5A5A;
            active_late <= '0;
            count       <= '0;
            windows     <= '0;
            agrees      <= '0;
            window_half <= '0;
            rho_half    <= '0;
        end else begin
            prbs        <= {prbs[21:0], prbs[22] ^ prbs[17]};
            active_late <= {active_late[1:0], active};

            if (load) begin
                count   <= '0;
                windows <= '0;
                agrees  <= '0;
            end else begin
                if (!run || active_late != 3'b111) begin
                    count  <= '0;
                    agrees <= '0;
                end else if (!window_end) begin
                    count  <= count + 11'd1;
                    agrees <= agrees_next[10:0];
                end else begin
                    count       <= '0;
                    agrees      <= '0;
                    window_half <= agrees_scaled - 12'd1024;
                end

                // The window's sum is shown with the decision that it made.
                if (phase == COMMIT) begin
                    rho_half <= window_half;
                    if (short_window)
                        windows <= windows + 2'd1;
                end
            end
        end
    end

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            phase           <= IDLE;
            step            <= '0;
            shifter         <= '0;
            serial_state    <= '0;
            alpha           <= 10'd32;
            beta            <= 16'd320;
            alpha_base      <= 10'd32;
            beta_base       <= 16'd320;
            scale           <= 12'd256;
            settled         <= 1'b0;
            was_low         <= 1'b0;
            was_high        <= 1'b0;
        end else if (load) begin
            phase      <= IDLE;
            step       <= '0;
            alpha      <= (alpha_load == '0) ? 10'd1 : alpha_load;
            beta       <= (beta_load == '0) ? 16'd1 : beta_load;
            alpha_base <= alpha_load;
            beta_base  <= beta_load;
            scale      <= 12'd256;
            settled    <= 1'b0;
            was_low    <= 1'b0;
            was_high   <= 1'b0;
        end else begin
            step       <= (phase == IDLE || last_step) ? 6'd0 : step + 6'd1;
            case (phase)
                COMPARE: serial_state <= last_step
                                       ? {far_high, far_low, 8'd0, step_shift, halve, step_down, step_down && !halve}
                                       : {goal_partial[2:1], target_delay[0], target_bit,
                                          goal_delay[1:0], goal_eighth, serial_carry};
                SCALE_A: serial_state <= last_step
                                       ? {window_high, window_low, scale_bit, shifter[18:7]}
                                       : {serial_state[14:1], scale_carry_next};
                SCALE_B,
                COMMIT:  ;
                default: serial_state <= '0;
            endcase

            shifter <= {top_sum, shifter[29:1]};

            // Window sum times g, the gain count and alpha
            case (phase)
                IDLE: begin
                    if (run && active_late == 3'b111 && window_end) begin
                        phase   <= SUM;
                        shifter <= {33'd0, g_codes};
                    end
                end
                SUM:   if (last_step) phase <= GAIN;
                GAIN:  if (last_step) phase <= ALPHA;
                ALPHA: if (last_step) phase <= COMPARE;

                // Against the goal
                COMPARE: begin
                    if (last_step) begin
                        phase   <= SCALE_A;
                        shifter <= {13'd128, 18'd0, scale};
                    end
                end

                // New scale and alpha, then beta
                SCALE_A: begin
                    shifter[18] <= scale_bit;
                    if (last_step) begin
                        phase   <= SCALE_B;
                        shifter <= {13'd128, 3'd0, alpha_fits, alpha_rounded, beta_base};
                    end
                end
                SCALE_B: if (last_step) phase <= COMMIT;

                default: begin
                    phase <= IDLE;
                    if (!short_window) begin
                        settled  <= settled || !window_low && !window_high;
                        was_low  <= window_low;
                        was_high <= window_high;
                    end

                    // The scale stays within 1/16 to 16 and the gains below their field limits.
                    if (fits && scale_next >= 13'd16 && scale_next <= 13'd4095 && shifter[42:38] == '0) begin
                        scale <= scale_next[11:0];
                        alpha <= (alpha_candidate == '0) ? 10'd1 : alpha_candidate;
                        beta  <= (beta_rounded == '0) ? 16'd1 : beta_rounded;
                    end
                end
            endcase
        end
    end

endmodule
