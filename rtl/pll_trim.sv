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

    // Correlation over 2048 decisions
    // The decision at this edge met the code loaded two edges back, the same
    // pairing the LMS uses for a, so the sign is taken from the same depth.
    logic [10:0]        count;
    logic signed [12:0] sum;
    logic signed [12:0] sum_next;
    logic               agree;

    assign agree    = bb == sign_late[1];
    assign sum_next = agree ? sum + 13'sd1 : sum - 13'sd1;

    // Loop gain against the target
    // rho * alpha * K_DCO * g / n equals 2 pi f_c, so the window sum times
    // alpha, the gain count and g is compared with target * n * 2^16.
    logic [7:0]  kdco_short;
    logic [11:0] sum_positive;
    logic [39:0] product;
    logic [39:0] goal;
    logic        slow;
    logic        fast;
    logic        far;
    logic        very_far;

    assign kdco_short   = (kdco[15:8] != '0) ? 8'hFF : kdco[7:0];
    assign sum_positive = sum_next[12] ? 12'd0 : sum_next[11:0];
    assign product      = 40'(sum_positive) * 40'(alpha) * 40'(kdco_short) * 40'(g_codes);
    assign goal         = (40'(target) * 40'(dither_size)) << 16;
    assign slow         = product < goal;
    assign fast         = !slow;
    assign far          = slow ? product < goal - (goal >> 2) : product > goal + (goal >> 2);
    assign very_far     = slow ? product < (goal >> 1) : product > (goal << 1);

    // Gain scale in 4.8, applied to the loaded alpha and beta alike
    logic [11:0] scale;
    logic [11:0] scale_step;
    logic [11:0] scale_up;
    logic [11:0] scale_down;
    logic [13:0] alpha_scaled;
    logic [19:0] beta_scaled;
    logic [13:0] alpha_up;
    logic [19:0] beta_up;
    logic [9:0]  alpha_base;
    logic [15:0] beta_base;

    // Steps of 1/4 outside a factor of 2, 1/8 outside 25 %, 1/32 inside
    assign scale_step = very_far ? {2'd0, scale[11:2]} : far ? {3'd0, scale[11:3]} : {5'd0, scale[11:5]};
    assign scale_up   = scale + scale_step;
    assign scale_down = (scale > scale_step + 12'd16) ? scale - scale_step : 12'd16;

    assign alpha_scaled = 14'((22'(alpha_base) * 22'(scale) + 22'd128) >> 8);
    assign beta_scaled  = 20'((28'(beta_base) * 28'(scale) + 28'd128) >> 8);
    assign alpha_up     = 14'((22'(alpha_base) * 22'(scale_up) + 22'd128) >> 8);
    assign beta_up      = 20'((28'(beta_base) * 28'(scale_up) + 28'd128) >> 8);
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
            count       <= '0;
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
                count      <= '0;
                sum        <= '0;
            end else if (!run || active_late != 2'b11) begin
                count <= '0;
                sum   <= '0;
            end else begin
                count <= count + 11'd1;
                if (count != '1)
                    sum <= sum_next;
                else begin
                    sum     <= '0;
                    rho_sum <= sum_next;
                    if (slow && scale <= 12'd4095 - scale_step && alpha_up <= 14'd1023
                        && beta_up <= 20'd65535)
                        scale <= scale_up;
                    else if (fast)
                        scale <= scale_down;
                end
            end
        end
    end

endmodule
