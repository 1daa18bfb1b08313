// -----------------------------------------------------------------------------
// pll_div_counter.sv  Divider edge counter brought into the ckr domain
// -----------------------------------------------------------------------------

module pll_div_counter (
    input  logic        div,
    input  logic        ckr,
    input  logic        rst,
    output logic [13:0] count
);

    // Counter on div
    // A 4-bit prescaler counts every edge, and its registered carry steps the
    // upper 10 bits on the edge after it wraps. The upper bits then hold for
    // at least 16 edges, so the flags of their all-ones nibbles are
    // registered in between and no path carries through more than 4 bits.
    // The Gray code is taken from the upper bits after the edge and the
    // prescaler before it, which line up as the count one edge late.
    logic [3:0]  prescaler;
    logic        carry;
    logic [9:0]  upper;
    logic [1:0]  nibble_ones;
    logic [9:0]  toggle;
    logic [9:0]  upper_next;
    logic [13:0] binary_next;
    logic [13:0] gray;
    logic [13:0] gray_meta;
    logic [13:0] gray_sync;

    always_comb begin
        for (int i = 0; i < 10; i++) begin
            toggle[i] = 1'b1;
            for (int j = 4 * (i / 4); j < i; j++)
                toggle[i] = toggle[i] & upper[j];
            for (int k = 0; k < i / 4; k++)
                toggle[i] = toggle[i] & nibble_ones[k];
        end
    end

    assign upper_next  = carry ? upper ^ toggle : upper;
    assign binary_next = {upper_next, prescaler};

    // The count crosses to ckr in Gray code, so a sample taken while it
    // changes is off by at most one.
    always_ff @(posedge div or posedge rst) begin
        if (rst) begin
            prescaler   <= '0;
            carry       <= 1'b0;
            upper       <= '0;
            nibble_ones <= '0;
            gray        <= '0;
        end else begin
            prescaler   <= prescaler + 4'd1;
            carry       <= prescaler == 4'hF;
            upper       <= upper_next;
            nibble_ones <= {&upper[7:4], &upper[3:0]};
            gray        <= binary_next ^ (binary_next >> 1);
        end
    end

    // Two-flop synchroniser
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [13:0] from_gray(input logic [13:0] code);
        logic [13:0] value;
        value[13] = code[13];
        for (int i = 12; i >= 0; i--)
            value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    assign count = from_gray(gray_sync);

endmodule
