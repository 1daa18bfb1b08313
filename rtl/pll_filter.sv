// -----------------------------------------------------------------------------
// pll_filter.sv  Proportional-integral filter of the bang-bang decisions
// -----------------------------------------------------------------------------

module pll_filter (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic [23:0] load_value,
    input  logic        force_code,
    input  logic [9:0]  forced,
    input  logic        bb,
    input  logic [9:0]  alpha,
    input  logic [15:0] beta,
    input  logic [2:0]  gear,
    output logic [9:0]  fb,
    output logic [23:0] fbi
);

    localparam logic [23:0] FBI_MAX = '1;

    logic [13:0]        residue;
    logic [25:0]        kp;
    logic [22:0]        ki;
    logic               down;
    logic [27:0]        proportional;
    logic [25:0]        integral;
    logic signed [27:0] shaped;
    logic signed [25:0] fbi_sum;
    logic [23:0]        fbi_next;
    logic [9:0]         fb_next;
    logic [13:0]        residue_next;

    // Gains in 10.14, shifted by the gear
    assign kp = {16'd0, alpha} << (5'd9 + {2'b00, gear});
    assign ki = {7'd0, beta} << gear;

    // bb high means the DCO leads, so both paths step down.
    // A step down adds the inverted gain and a carry, so each path keeps one
    // adder for both signs.
    assign down         = run && bb;
    assign proportional = {2'b00, run ? kp : 26'd0} ^ {28{down}};
    assign integral     = {3'd0, ki} ^ {26{bb}};

    assign fbi_sum  = $signed({2'b00, fbi} + integral + {25'd0, bb});
    assign fbi_next = fbi_sum[25] ? 24'd0 : (fbi_sum[24] ? FBI_MAX : fbi_sum[23:0]);

    // First-order delta-sigma on the fine code
    // The fraction below one fine LSB is carried into the next cycle, so the
    // 10-bit code averages to the 10.14 value.
    assign shaped = $signed({4'b0000, fbi} + {14'd0, residue} + proportional + {27'd0, down});

    always_comb begin
        if (shaped < 28'sd0) begin
            fb_next      = 10'd0;
            residue_next = '0;
        end else if (shaped >= 28'sd16777216) begin
            fb_next      = 10'd1023;
            residue_next = '0;
        end else begin
            fb_next      = shaped[23:14];
            residue_next = shaped[13:0];
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            fbi     <= 24'd8388608;
            fb      <= 10'd512;
            residue <= '0;
        end else begin
            if (load)
                fbi <= load_value;
            else if (run)
                fbi <= fbi_next;

            if (force_code) begin
                fb      <= forced;
                residue <= '0;
            end else begin
                fb      <= fb_next;
                residue <= residue_next;
            end
        end
    end

endmodule
