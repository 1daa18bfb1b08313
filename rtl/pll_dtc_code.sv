// -----------------------------------------------------------------------------
// pll_dtc_code.sv  DTC code d = round(g * (1 - a + shift)) plus dither
// -----------------------------------------------------------------------------

module pll_dtc_code (
    input  logic        ckr,
    input  logic        rst,
    input  logic [15:0] a,
    input  logic        shift,
    input  logic [17:0] g,
    input  logic [3:0]  dither,
    input  logic [2:0]  dither_size,
    output logic [9:0]  d,
    output logic        headroom
);

    logic [17:0] span;
    logic [35:0] product;
    logic [11:0] whole;
    logic [11:0] dithered;
    logic [11:0] shifted;

    // Product in 10.24
    assign span     = 18'h10000 - {2'b0, a} + {1'b0, shift, 16'd0};
    assign product  = {18'd0, g} * {18'd0, span};
    assign whole    = 12'((product + 36'h800000) >> 24);
    assign dithered = whole + {8'd0, dither};

    // Code with the shift, allowing for the largest dither and a step of a
    assign shifted  = shift ? whole : whole + {2'd0, g[17:8]} + 12'd1;
    assign headroom = shifted + {8'd0, dither_size, 1'b0} + 12'd2 <= 12'd1023;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            d <= 10'd332;
        else
            d <= (dithered > 12'd1023) ? 10'd1023 : dithered[9:0];
    end

endmodule
