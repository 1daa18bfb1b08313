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

    logic [15:0] a_inverse;
    logic [19:0] triple;
    logic [19:0] rows [8];
    logic [18:0] shift_row;
    logic [35:0] product;
    logic [11:0] whole;
    logic [11:0] dithered;
    logic [12:0] room;

    // Radix-4 rows of g * (~a + 1 + shift * 2^16) in 10.24
    // Row 0 takes the digit plus one, which is the +1 of the negation, so no
    // extra row is needed (4g is a shift).
    assign a_inverse = ~a;
    assign triple    = {2'd0, g} + {1'd0, g, 1'b0};

    always_comb begin
        case (a_inverse[1:0])
            2'd0:    rows[0] = {2'd0, g};
            2'd1:    rows[0] = {1'd0, g, 1'b0};
            2'd2:    rows[0] = triple;
            default: rows[0] = {g, 2'b0};
        endcase

        for (int i = 1; i < 8; i++)
            case (a_inverse[2*i +: 2])
                2'd0:    rows[i] = 20'd0;
                2'd1:    rows[i] = {2'd0, g};
                2'd2:    rows[i] = {1'd0, g, 1'b0};
                default: rows[i] = triple;
            endcase
    end

    assign shift_row = shift ? {1'b0, g} : 19'd0;

    // Sum with the rounding half
    always_comb begin
        product = {1'b0, shift_row, 16'd0} + 36'h800000;
        for (int i = 0; i < 8; i++)
            product = product + ({16'd0, rows[i]} << (2 * i));
    end

    assign whole    = product[35:24];
    assign dithered = whole + {8'd0, dither};

    // Code with the shift, allowing for the largest dither and a step of a
    assign room     = {1'b0, whole} + {3'd0, g[17:8] & {10{~shift}}}
                    + {9'd0, dither_size, ~shift} + 13'd2;
    assign headroom = room < 13'd1024;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            d <= 10'd332;
        else
            d <= (dithered > 12'd1023) ? 10'd1023 : dithered[9:0];
    end

endmodule
