// -----------------------------------------------------------------------------
// pll_dtc_code.sv  DTC code d = round(g * (1 - a))
// -----------------------------------------------------------------------------

module pll_dtc_code (
    input  logic        ckr,
    input  logic        rst,
    input  logic [15:0] a,
    input  logic [17:0] g,
    output logic [9:0]  d
);

    logic [16:0] span;
    logic [34:0] product;
    logic [10:0] whole;

    // Product in 10.24
    assign span    = 17'h10000 - {1'b0, a};
    assign product = {17'd0, g} * {18'd0, span};
    assign whole   = 11'((product + 35'h800000) >> 24);

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            d <= 10'd332;
        else
            d <= (whole > 11'd1023) ? 10'd1023 : whole[9:0];
    end

endmodule
