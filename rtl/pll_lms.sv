// -----------------------------------------------------------------------------
// pll_lms.sv  Sign-data LMS of the DTC gain g
// -----------------------------------------------------------------------------

module pll_lms (
    input  logic        ckr,
    input  logic        rst,
    input  logic        live,
    input  logic        lms_on,
    input  logic        frozen,
    input  logic        bb,
    input  logic [15:0] a_late,
    input  logic [7:0]  mu,
    input  logic [17:0] g_preset,
    output logic [17:0] g,
    output logic        g_limit
);

    localparam logic [33:0] G_MAX = '1;

    logic [33:0]        g_reg;
    logic [33:0]        g_now;
    logic signed [16:0] centred;
    logic signed [25:0] step;
    logic signed [35:0] g_sum;
    logic [33:0]        g_next;
    logic               railed;

    // Gain in 10.24, shown in 10.8
    assign g_now = live ? g_reg : {g_preset, 16'd0};
    assign g     = g_now[33:16];

    // Step mu * (a - 1/2) in units of 2^-24 code
    assign centred = $signed({1'b0, a_late}) - 17'sd32768;
    assign step    = $signed({1'b0, mu}) * centred;
    assign g_sum   = bb ? $signed({2'b00, g_now}) + 36'(step)
                        : $signed({2'b00, g_now}) - 36'(step);

    // Saturation, with bit 35 the sign and bit 34 the overflow
    assign railed = g_sum[35] | g_sum[34];
    assign g_next = g_sum[35] ? '0 : (g_sum[34] ? G_MAX : g_sum[33:0]);

    // Preset until the LMS starts, held while frozen
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            g_reg   <= '0;
            g_limit <= 1'b0;
        end else if (!lms_on) begin
            g_reg   <= {g_preset, 16'd0};
        end else if (frozen) begin
            g_reg   <= g_now;
        end else begin
            g_reg   <= g_next;
            g_limit <= g_limit | railed;
        end
    end

endmodule
