// -----------------------------------------------------------------------------
// pll_dtc_code.sv  DTC code d = round(g * (1 - a))
// -----------------------------------------------------------------------------

module pll_dtc_code (
    input  logic        ckr,
    input  logic        rst,
    input  logic        live,
    input  logic [15:0] a,
    input  logic [17:0] g,
    output logic [9:0]  d
);

    logic [16:0] span;
    logic [34:0] product;
    logic [10:0] whole;
    logic [9:0]  d_next;
    logic [9:0]  d_reg;

    // Product in 10.24
    assign span    = 17'h10000 - {1'b0, a};
    assign product = {17'd0, g} * {18'd0, span};
    assign whole   = 11'((product + 35'h800000) >> 24);
    assign d_next  = (whole > 11'd1023) ? 10'd1023 : whole[9:0];

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            d_reg <= '0;
        else
            d_reg <= d_next;
    end

    // Before the first edge a is zero, so the preset code is d_next itself.
    assign d = live ? d_reg : d_next;

endmodule
