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
    output logic        window_bad
);

    // Windows of 1024 cycles, slip checks every 256
    localparam int          WINDOW_BITS     = 10;
    localparam logic [10:0] MIN_TRANSITIONS = 11'd32;
    localparam logic [11:0] MAX_DRIFT       = 12'd32;

    logic [WINDOW_BITS-1:0] cycle;
    logic signed [11:0]     sum;
    logic [10:0]            toggles;
    logic                   bb_last;
    logic [11:0]            fbi_start;
    logic [15:0]            count_start;
    logic                   slipped;
    logic [15:0]            counted;
    logic                   slip_now;
    logic signed [11:0]     sum_next;
    logic [10:0]            toggles_next;
    logic [11:0]            drift;
    logic [10:0]            sum_size;
    logic                   good;
    logic                   bad;
    logic signed [9:0]      quarter;
    logic signed [9:0]      quarter_next;
    logic [9:0]             quarter_size;
    logic                   uneven;
    logic                   uneven_now;

    // Slip path
    // With the modulator running, exactly one divider edge falls in each
    // reference cycle on average, so 256 cycles hold 255 to 257 edges.
    assign counted  = div_count - count_start;
    assign slip_now = count_slips && cycle[7:0] == 8'hFF && (counted < 16'd255 || counted > 16'd257);

    // Window sums, Σ(2bb - 1) and the sign changes
    assign sum_next     = bb ? sum + 12'sd1 : sum - 12'sd1;
    assign toggles_next = toggles + {10'd0, bb != bb_last};

    // Integral drift over the window in quarter LSB
    assign drift = (fbi_quarter >= fbi_start) ? fbi_quarter - fbi_start : fbi_start - fbi_quarter;

    assign sum_size = sum_next[11] ? 11'(-sum_next) : sum_next[10:0];

    // Quarter sums
    // A phase ramping through zero, as with a filter frozen off frequency,
    // can balance a whole window, but its outer quarters each hold one sign.
    // A window sets lock only if no 256-cycle quarter exceeds lock_sum either.
    assign quarter_next = bb ? quarter + 10'sd1 : quarter - 10'sd1;
    assign quarter_size = quarter_next[9] ? 10'(-quarter_next) : quarter_next;
    assign uneven_now   = cycle[7:0] == 8'hFF && quarter_size > lock_sum;
    assign good = sum_size <= {1'b0, lock_sum} && toggles_next >= MIN_TRANSITIONS
                  && drift <= MAX_DRIFT && !slipped && !slip_now && !uneven && !uneven_now;
    assign bad  = sum_size > {1'b0, loss_sum} || toggles_next < (MIN_TRANSITIONS >> 1);

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            cycle       <= '0;
            sum         <= '0;
            toggles     <= '0;
            bb_last     <= 1'b0;
            fbi_start   <= '0;
            count_start <= '0;
            slipped     <= 1'b0;
            lock        <= 1'b0;
            lock_lost   <= 1'b0;
            window_bad  <= 1'b0;
            quarter     <= '0;
            uneven      <= 1'b0;
        end else if (!run) begin
            cycle       <= '0;
            sum         <= '0;
            toggles     <= '0;
            bb_last     <= bb;
            fbi_start   <= fbi_quarter;
            count_start <= div_count;
            slipped     <= 1'b0;
            lock        <= 1'b0;
            window_bad  <= 1'b0;
            quarter     <= '0;
            uneven      <= 1'b0;
        end else begin
            cycle       <= cycle + 1'b1;
            bb_last     <= bb;
            window_bad  <= slip_now || (cycle == '1 && (bad || slipped));

            if (cycle[7:0] == 8'hFF) begin
                count_start <= div_count;
                quarter     <= '0;
            end else
                quarter <= quarter_next;

            if (cycle == '1) begin
                sum         <= '0;
                toggles     <= '0;
                slipped     <= 1'b0;
                uneven      <= 1'b0;
                fbi_start   <= fbi_quarter;
                if (good)
                    lock <= 1'b1;
                else if (bad || slip_now || slipped) begin
                    lock_lost <= lock_lost | lock;
                    lock      <= 1'b0;
                end
            end else begin
                sum     <= sum_next;
                toggles <= toggles_next;
                slipped <= slipped | slip_now;
                uneven  <= uneven | uneven_now;
                if (slip_now) begin
                    lock_lost <= lock_lost | lock;
                    lock      <= 1'b0;
                end
            end
        end
    end

endmodule
