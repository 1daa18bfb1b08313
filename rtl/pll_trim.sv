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
    logic [1:0]  sign_late;
    logic [1:0]  active_late;

    assign active = run && dither_size != '0;
    assign dither = (active && prbs[22]) ? {dither_size, 1'b0} : 4'd0;

    // Correlation over 1024 decisions for the first three windows, 2048 after
    // The window count is cleared by a load alone, so a return to track keeps
    // the long windows.
    // The decision at this edge met the code loaded two edges back, the same
    // pairing the LMS uses for a, so the sign is taken from the same depth.
    logic [10:0]        count;
    logic [2:0]         windows;
    logic               short_window;
    logic               window_end;
    logic signed [12:0] sum;
    logic signed [12:0] sum_next;
    logic               agree;

    assign agree        = bb == sign_late[1];
    assign sum_next     = agree ? sum + 13'sd1 : sum - 13'sd1;
    assign short_window = windows != 3'd3;
    assign window_end   = short_window ? count[9:0] == '1 : count == '1;

    // Loop gain against the target
    // rho * alpha * K_DCO * g / n equals 2 pi f_c, so the window sum, scaled
    // to 2048 decisions, times alpha, the gain count and g is compared with
    // target * n * 2^16.
    logic [7:0]  kdco_short;
    logic [11:0] sum_positive;
    logic [39:0] product;
    logic [39:0] goal;

    assign kdco_short   = (kdco[15:8] != '0) ? 8'hFF : kdco[7:0];
    assign sum_positive = sum_next[12] ? 12'd0 : short_window ? {sum_next[10:0], 1'b0} : sum_next[11:0];
    assign product      = 40'(sum_positive) * 40'(alpha) * 40'(kdco_short) * 40'(g_codes);
    assign goal         = (40'(target) * 40'(dither_size)) << 16;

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
    logic [12:0] scale_next;
    logic [13:0] alpha_scaled;
    logic [19:0] beta_scaled;
    logic [13:0] alpha_next;
    logic [19:0] beta_next;
    logic [9:0]  alpha_base;
    logic [15:0] beta_base;
    logic        settled;
    logic        far_low;
    logic        far_high;
    logic        was_low;
    logic        was_high;
    logic        coarse_up;
    logic        coarse_down;

    assign far_low     = product < goal - (goal >> 2);
    assign far_high    = product > goal + (goal >> 2);
    assign coarse_up   = !settled || was_low;
    assign coarse_down = !settled || was_high;

    always_comb begin
        if (short_window) begin
            if (product < (goal >> 1))
                scale_next = {scale, 1'b0};
            else if (product < goal - (goal >> 2))
                scale_next = 13'(scale) + 13'(scale >> 2);
            else if (product < goal - (goal >> 3))
                scale_next = 13'(scale) + 13'(scale >> 3);
            else if (product < goal)
                scale_next = 13'(scale) + 13'(scale >> 5);
            else if (product <= goal + (goal >> 3))
                scale_next = 13'(scale) - 13'(scale >> 5);
            else if (product <= goal + (goal >> 1))
                scale_next = 13'(scale) - 13'(scale >> 3);
            else if (product <= (goal << 1))
                scale_next = 13'(scale) - 13'(scale >> 2);
            else
                scale_next = 13'(scale >> 1);
        end else if (far_low && coarse_up)
            scale_next = 13'(scale) + 13'(scale >> 3);
        else if (product < goal)
            scale_next = 13'(scale) + 13'(scale >> 5);
        else if (far_high && coarse_down)
            scale_next = 13'(scale) - 13'(scale >> 3);
        else
            scale_next = 13'(scale) - 13'(scale >> 5);
    end

    assign alpha_scaled = 14'((22'(alpha_base) * 22'(scale) + 22'd128) >> 8);
    assign beta_scaled  = 20'((28'(beta_base) * 28'(scale) + 28'd128) >> 8);
    assign alpha_next   = 14'((23'(alpha_base) * 23'(scale_next) + 23'd128) >> 8);
    assign beta_next    = 20'((29'(beta_base) * 29'(scale_next) + 29'd128) >> 8);
    assign alpha        = (alpha_scaled > 14'd1023) ? 10'd1023
                        : (alpha_scaled == '0)      ? 10'd1 : alpha_scaled[9:0];
    assign beta         = (beta_scaled > 20'd65535) ? 16'hFFFF
                        : (beta_scaled == '0)       ? 16'd1 : beta_scaled[15:0];

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            prbs        <= 23'h5A5A5A;
            sign_late   <= '0;
            active_late <= '0;
            alpha_base  <= 10'd32;
            beta_base   <= 16'd320;
            scale       <= 12'd256;
            settled     <= 1'b0;
            was_low     <= 1'b0;
            was_high    <= 1'b0;
            count       <= '0;
            windows     <= '0;
            sum         <= '0;
            rho_sum     <= '0;
        end else begin
            prbs        <= {prbs[21:0], prbs[22] ^ prbs[17]};
            sign_late   <= {sign_late[0], prbs[22]};
            active_late <= {active_late[0], active};

            if (load) begin
                alpha_base <= alpha_load;
                beta_base  <= beta_load;
                scale      <= 12'd256;
                settled    <= 1'b0;
                was_low    <= 1'b0;
                was_high   <= 1'b0;
                count      <= '0;
                windows    <= '0;
                sum        <= '0;
            end else if (!run || active_late != 2'b11) begin
                count <= '0;
                sum   <= '0;
            end else if (!window_end) begin
                count <= count + 11'd1;
                sum   <= sum_next;
            end else begin
                count   <= '0;
                sum     <= '0;
                rho_sum <= short_window ? 13'(sum_next <<< 1) : sum_next;
                if (short_window)
                    windows <= windows + 3'd1;
                else begin
                    settled  <= settled || !far_low && !far_high;
                    was_low  <= far_low;
                    was_high <= far_high;
                end

                // The scale stays within 1/16 to 16 and the gains below their field limits.
                if (scale_next >= 13'd16 && scale_next <= 13'd4095 && alpha_next <= 14'd1023
                    && beta_next <= 20'd65535)
                    scale <= scale_next[11:0];
            end
        end
    end

endmodule
