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

    logic [33:0]        g_reg;
    logic signed [16:0] centred;
    logic signed [27:0] step;
    logic [3:0]         mu_shift;
    logic signed [27:0] step_held;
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
    assign informed = ones >= 5'd4 && ones <= 5'd12;

    // Slow fractions
    // With an accumulator period above 32 cycles the loop follows most of the
    // residue's ramp, and only the step at each wrap reaches bb. The update
    // then takes the 8 cycles on either side of a wrap alone, with weights
    // of +1/2 and -1/2, which also cancel any run of equal decisions.
    logic [15:0] increment;
    logic        slow;
    logic [16:0] span;
    logic        near_wrap;

    assign increment = frac[15] ? 16'(17'h10000 - {1'b0, frac}) : frac;
    assign slow      = increment < 16'd2048;
    assign span      = {2'b0, increment[11:0], 3'd0};
    assign near_wrap = {1'b0, a_late} < span || 17'({1'b0, a_late} + span) >= 17'h10000;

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
    logic [17:0] g_moved;
    logic        trained;
    logic        update;
    logic        live_held;
    logic        near_wrap_held;

    assign training = run && (near_integer || slow && coarse) && !trained;
    assign hold     = near_integer && !trained;
    assign g_change = $signed({1'b0, g}) - $signed({1'b0, g_block});
    assign g_moved  = g_change[18] ? 18'(-g_change) : g_change[17:0];
    assign update   = run && (training     ? live_held
                            : acquire      ? 1'b0
                            : near_integer ? 1'b0
                            : slow         ? near_wrap_held : informed);

    // Gain in 10.24, shown in 10.8
    assign g = g_reg[33:16];

    // Step size
    // mu is a power of two in every use, so its highest set bit is applied
    // as a shift instead of a product (15 stands for mu = 0).
    always_comb begin
        mu_shift = 4'd15;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (mu[bit_index])
                mu_shift = 4'(bit_index);
    end

    // Step mu * 2^-8 * (a - mean a) in units of 2^-24 code
    // The mean of a over an accumulator period of M cycles is 1/2 - 1/(2M),
    // so it is tracked with a time constant of 256 cycles instead of taken
    // as 1/2.
    // bb comes from a rising-edge copy one edge after the decision, so the
    // step from a two edges back is registered and meets it an edge later,
    // and the shift and the update each have a full cycle.
    logic [23:0]        a_mean;
    logic signed [24:0] a_error;

    assign a_error = $signed({1'b0, a_late, 8'd0}) - $signed({1'b0, a_mean});
    assign centred = training     ? (shift_late ? -17'sd16384 : 17'sd16384)
                   : !slow        ? 17'(($signed({1'b0, a_late}) - $signed({1'b0, a_mean[23:8]})))
                   : a_late[15]   ? 17'sd16384 : -17'sd16384;
    assign step    = mu_shift == 4'd15 ? '0 : 28'(centred) <<< mu_shift;
    assign g_sum   = bb ? $signed({2'b00, g_reg}) + 36'(step_held)
                        : $signed({2'b00, g_reg}) - 36'(step_held);

    always_comb begin
        railed = 1'b1;
        if (g_sum < G_MIN)
            g_next = 34'(G_MIN);
        else if (g_sum > G_MAX)
            g_next = 34'(G_MAX);
        else begin
            g_next = g_sum[33:0];
            railed = 1'b0;
        end
    end

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            g_reg          <= 34'd5570035712;
            g_limit        <= 1'b0;
            step_held      <= '0;
            live_held      <= 1'b0;
            near_wrap_held <= 1'b0;
            history        <= 16'h5555;
            ones           <= 5'd8;
            a_mean         <= 24'h800000;
            block          <= '0;
            g_block        <= '0;
            trained        <= 1'b0;
        end else begin
            step_held      <= step;
            live_held      <= shift_live_late;
            near_wrap_held <= near_wrap;
            history        <= {history[14:0], bb};
            ones           <= ones + {4'd0, bb} - {4'd0, history[15]};
            a_mean         <= 24'($signed({1'b0, a_mean}) + (a_error >>> 8));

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
                    trained <= g_moved <= {3'd0, mu, 4'd0};
                end
            end
        end
    end

endmodule
