// -----------------------------------------------------------------------------
// pll_dtc_code.sv  DTC code d = round(g * (1 - a)) plus dither
// -----------------------------------------------------------------------------

module pll_dtc_code (
    input  logic        ckr,
    input  logic        rst,
    input  logic [15:0] a,
    input  logic [17:0] g,
    input  logic [3:0]  dither,
    output logic [9:0]  d
);

    logic [16:0] span;
    logic [34:0] product;
    logic [10:0] whole;
    logic [10:0] dithered;

    // Product in 10.24
    assign span    = 17'h10000 - {1'b0, a};
    assign product = {17'd0, g} * {18'd0, span};
    assign whole   = 11'((product + 35'h800000) >> 24);
    assign dithered = whole + {7'd0, dither};

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            d <= 10'd332;
        else
            d <= (dithered > 11'd1023) ? 10'd1023 : dithered[9:0];
    end

endmodule
