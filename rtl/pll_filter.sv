// -----------------------------------------------------------------------------
// pll_filter.sv  Proportional-integral filter of the bang-bang decisions
// -----------------------------------------------------------------------------

module pll_filter (
    input  logic        ckr,
    input  logic        rst,
    input  logic        live,
    input  logic        loop_on,
    input  logic        bb,
    input  logic [3:0]  alpha,
    input  logic [7:0]  beta,
    input  logic [2:0]  gear,
    input  logic [19:0] fbi_preset,
    output logic [9:0]  fb,
    output logic [19:0] fbi
);

    logic [19:0]        fbi_reg;
    logic [9:0]         fb_reg;
    logic [10:0]        fbi_round;
    logic [9:0]         kp;
    logic [13:0]        ki;
    logic signed [12:0] fb_sum;
    logic signed [21:0] fbi_sum;
    logic [9:0]         fb_next;
    logic [19:0]        fbi_next;
    logic [9:0]         fb_idle;

    // Integral path in 10.10
    assign fbi = live ? fbi_reg : fbi_preset;

    function automatic logic [10:0] round_code(input logic [19:0] value);
        return 11'(({1'b0, value} + 21'd512) >> 10);
    endfunction

    function automatic logic [9:0] clamp_code(input logic signed [12:0] value);
        if (value < 13'sd0)
            return 10'd0;
        else if (value > 13'sd1023)
            return 10'd1023;
        else
            return value[9:0];
    endfunction

    assign fbi_round = round_code(fbi);
    assign fb_idle   = clamp_code($signed({2'b00, fbi_round}));

    // Gains shifted by the gear
    assign kp = {6'd0, alpha} << gear;
    assign ki = {6'd0, beta} << gear;

    // bb high means the DCO leads, so both paths step down.
    assign fb_sum  = bb ? $signed({2'b00, fbi_round}) - $signed({3'b000, kp})
                        : $signed({2'b00, fbi_round}) + $signed({3'b000, kp});
    assign fbi_sum = bb ? $signed({2'b00, fbi}) - $signed({8'd0, ki})
                        : $signed({2'b00, fbi}) + $signed({8'd0, ki});

    assign fb_next  = clamp_code(fb_sum);
    assign fbi_next = fbi_sum[21] ? 20'd0 : (fbi_sum[20] ? 20'hFFFFF : fbi_sum[19:0]);

    // Registers, held at the preset until the loop starts
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            fbi_reg <= '0;
            fb_reg  <= '0;
        end else if (loop_on) begin
            fbi_reg <= fbi_next;
            fb_reg  <= fb_next;
        end else begin
            fbi_reg <= fbi_preset;
            fb_reg  <= fb_idle;
        end
    end

    assign fb = live ? fb_reg : fb_idle;

endmodule
