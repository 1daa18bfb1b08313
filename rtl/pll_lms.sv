// -----------------------------------------------------------------------------
// pll_lms.sv  Sign-data LMS of the DTC gain g
// -----------------------------------------------------------------------------

module pll_lms (
    input  logic        ckr,
    input  logic        rst,
    input  logic        run,
    input  logic        load,
    input  logic        track,
    input  logic        coarse,
    input  logic        acquire,
    input  logic        near_integer,
    input  logic [15:0] frac,
    input  logic        bb,
    input  logic [15:0] a_late,
    input  logic        shift_late,
    input  logic        shift_live_late,
    input  logic [10:0] mu,
    input  logic [17:0] g_preset,
    output logic [17:0] g,
    output logic        g_limit,
    output logic        training,
    output logic        hold
);

    // Code limits of g, 64 and 1023 codes in 10.24
    localparam logic signed [35:0] G_MIN = 36'sd1073741824;
    localparam logic signed [35:0] G_MAX = 36'sd17163091968;

    // Ripple arithmetic
    // Sums and compares are written as ripple chains, which map onto fewer
    // cells than the prefix adders that synthesis infers and still fit the
    // cycle. Operands are extended to 36 bits, and the unused top of a chain
    // is trimmed away.
    function automatic logic [35:0] ripple_sum(input logic [35:0] left, input logic [35:0] right,
                                               input logic carry_in);
        logic chain;
        chain = carry_in;
        for (int i = 0; i < 36; i++) begin
            ripple_sum[i] = left[i] ^ right[i] ^ chain;
            chain         = left[i] & right[i] | chain & (left[i] ^ right[i]);
        end
    endfunction

    function automatic logic ripple_below(input logic [35:0] left, input logic [35:0] right);
        ripple_below = 1'b0;
        for (int i = 0; i < 36; i++)
            ripple_below = !left[i] & right[i] | !(left[i] ^ right[i]) & ripple_below;
    endfunction

    logic [33:0]        g_reg;
    logic signed [16:0] weight_less;
    logic [3:0]         mu_shift;
    logic signed [16:0] weight_held;
    logic               add;
    logic signed [27:0] step;
    logic signed [35:0] g_sum;
    logic [33:0]        g_next;
    logic               railed;
    logic [15:0]        history;
    logic [4:0]         ones;
    logic               informed;

    // Update gate
    // A run of equal decisions means a slipping or slewing phase, whose bb
    // says nothing of the residue. Because a - 1/2 averages -1/(2M) over an
    // accumulator period of M cycles, such runs would drag g, so the update
    // is taken only while 4 to 12 of the last 16 decisions are high.
    // The decisions are inverted at every stage of their shift register, so
    // that each flop takes its predecessor's inverted output directly, and
    // the odd stages hold complements.
    assign informed = ones >= 5'd4 && ones <= 5'd12;

    // Slow fractions
    // With an accumulator period above 32 cycles the loop follows most of the
    // residue's ramp, and only the step at each wrap reaches bb. The update
    // then takes the 8 cycles on either side of a wrap alone, with weights
    // of +1/4 and -1/4, which also cancel any run of equal decisions.
    // Above 1/2 the increment 1 - frac is compared as the ones' complement of
    // frac with at most instead of below, which saves the negation.
    logic        slow;
    logic [11:0] increment_folded;
    logic [14:3] wrap_distance;
    logic        near_wrap;

    assign slow             = frac[15] ? frac[14:11] == 4'b1111 && frac[10:0] != 11'd0
                                       : frac[14:11] == 4'b0000;
    assign increment_folded = frac[11:0] ^ {12{frac[15]}};
    assign wrap_distance    = a_late[14:3] ^ {12{a_late[15]}};
    assign near_wrap        = !(frac[15] && frac[11:0] == 12'd0)
                           && ripple_below(36'({wrap_distance, !frac[15]}), 36'({increment_folded, 1'b1}));

    // Training on the shift
    // Near an integer the accumulator's period exceeds 1024 cycles and a - mean a
    // carries the integral path's drift, and at slow fractions only the steps
    // at the wraps reach bb, so g first trains on the seeded shift of the
    // modulator alone, weighted +1/4 and -1/4, whose mean is zero whatever bb
    // does. Near an integer training ends in track after a block of 256
    // shifted cycles over which g moved by at most mu/16 codes, and g is then
    // frozen. The accumulator is held there until then (pll_dsm).
    //
    // The shift measures the DTC's step over the codes from d to d + g, while
    // the residue uses those from 0 to g, and on a curved DTC the two differ
    // by 6 % or more at ss on the worst mismatch seed. At slow fractions
    // the shift therefore trains only in the x8 acquire gear of a start and
    // the first LMS gear, which remove a preset error of up to 85 %, and the
    // wrap updates take the later gears. In acquire the shift's training is
    // the only update.
    logic [7:0]  block;
    logic [17:0] g_block;
    logic signed [18:0] g_change;
    logic        change_small;
    logic [14:0] change_folded;
    logic        trained;
    logic        update;
    logic        live_held;
    logic        near_wrap_held;

    assign training = run && (near_integer || slow && coarse) && !trained;
    assign hold     = near_integer && !trained;
    assign update   = run && (training     ? live_held
                            : acquire      ? 1'b0
                            : near_integer ? 1'b0
                            : slow         ? near_wrap_held : informed);

    // Movement of g over a block
    // |g - g_block| <= 16 mu is tested without a negation. A negative change
    // is folded onto its ones' complement, which is one below its magnitude,
    // and an appended sign bit turns the compare into a strict one for it.
    assign g_change      = 19'(ripple_sum(36'(g), ~36'(g_block), 1'b1));
    assign change_small  = g_change[18:15] == 4'b0000 || g_change[18:15] == 4'b1111;
    assign change_folded = g_change[14:0] ^ {15{g_change[18]}};

    // Gain in 10.24, shown in 10.8
    assign g = g_reg[33:16];

    // Step size
    // mu is a power of two in every use, so its highest set bit is applied
    // as a shift instead of a product, and mu = 0 gives a weight of 0.
    always_comb begin
        mu_shift = 4'd0;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (mu[bit_index])
                mu_shift = 4'(bit_index);
    end

    // Step mu * 2^-8 * (a - mean a) in units of 2^-24 code
    // The mean of a over an accumulator period of M cycles is 1/2 - 1/(2M),
    // so it is tracked with a time constant of 256 cycles instead of taken
    // as 1/2.
    // bb comes from a rising-edge copy one edge after the decision, so the
    // weight from a two edges back is registered with its shift and meets
    // it an edge later.
    // The weight w is formed and registered as w - 1. A subtraction of
    // w 2^s is then the register's ones' complement shifted in with zeros,
    // and an addition is the register shifted in with ones plus a carry.
    logic [23:0]        a_mean;
    logic [23:0]        a_mean_next;
    logic signed [16:0] a_offset;

    assign a_offset    = 17'(ripple_sum(36'(a_late), 36'({1'b1, ~a_mean[23:8]}), 1'b0));
    assign weight_less = training   ? (shift_late ? -17'sd16385 : 17'sd16383)
                       : !slow      ? a_offset
                       : a_late[15] ? 17'sd16383 : -17'sd16385;

    // Running mean
    // a_mean + floor((256 a - a_mean) / 256) is a_mean + a_offset plus one
    // when the low byte of a_mean is zero, which goes in as the carry.
    assign a_mean_next = 24'(ripple_sum(36'(a_mean), 36'(a_offset), a_mean[7:0] == 8'd0));

    // Update
    // The shift runs as two one-hot stages, by 0 to 3 and then by 0, 4 or
    // 8, whose and-or form maps onto fewer cells than a barrel shifter. Their
    // selects are registered with the weight.
    logic signed [19:0] weight;
    logic signed [19:0] step_fine;
    logic [3:0]         fine_select;
    logic [2:0]         coarse_select;

    assign add    = bb;
    assign weight = 20'($signed(weight_held ^ {17{!add}}));

    always_comb begin
        step_fine = '0;
        for (int j = 0; j < 20; j++)
            for (int k = 0; k < 4; k++)
                step_fine[j] = step_fine[j] | fine_select[k] & (j >= k ? weight[j - k] : add);

        step = '0;
        for (int j = 0; j < 28; j++)
            for (int k = 0; k < 3; k++)
                step[j] = step[j] | coarse_select[k] & (j >= 4 * k ? step_fine[j - 4 * k > 19 ? 19 : j - 4 * k] : add);
    end

    assign g_sum = ripple_sum(36'(g_reg), 36'(step), add);

    // Limits
    // g_sum lies within 2^35 of zero, so its top bits decide both limits.
    logic below;
    logic above;

    assign below  = g_sum[35] || g_sum[34:30] == 5'd0;
    assign above  = !g_sum[35] && (g_sum[34] || g_sum[33:24] == 10'h3FF && g_sum[23:0] != 24'd0);
    assign railed = below || above;
    assign g_next = below ? 34'(G_MIN) : above ? 34'(G_MAX) : g_sum[33:0];

    // Registers
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            g_reg          <= 34'd5570035712;
            g_limit        <= 1'b0;
            weight_held    <= -17'sd1;
            fine_select    <= 4'b0001;
            coarse_select  <= 3'b001;
            live_held      <= 1'b0;
            near_wrap_held <= 1'b0;
            history        <= 16'hFFFF;
            ones           <= 5'd8;
            a_mean         <= 24'h800000;
            block          <= '0;
            g_block        <= '0;
            trained        <= 1'b0;
        end else begin
            weight_held    <= mu == 11'd0 ? -17'sd1 : weight_less;
            for (int k = 0; k < 4; k++)
                fine_select[k] <= mu_shift[1:0] == 2'(k);
            for (int k = 0; k < 3; k++)
                coarse_select[k] <= mu_shift[3:2] == 2'(k);
            live_held      <= shift_live_late;
            near_wrap_held <= near_wrap;
            history        <= {~history[14:0], bb};
            ones           <= ones + {4'd0, bb} - {4'd0, !history[15]};
            a_mean         <= a_mean_next;

            if (load) begin
                g_reg   <= {g_preset, 16'd0};
                g_limit <= 1'b0;
                trained <= 1'b0;
            end else if (update) begin
                g_reg   <= g_next;
                g_limit <= g_limit | railed;
            end

            if (!track) begin
                block   <= '0;
                g_block <= g;
            end else if (update && training) begin
                block <= block + 8'd1;
                if (block == 8'd255) begin
                    g_block <= g;
                    trained <= change_small && ripple_below(36'({change_folded, g_change[18]}), 36'({mu, 5'b00001}));
                end
            end
        end
    end

endmodule
