// -----------------------------------------------------------------------------
// pll_div_counter.sv  Divider edge counter brought into the ckr domain
// -----------------------------------------------------------------------------

module pll_div_counter (
    input  logic        div,
    input  logic        ckr,
    input  logic        rst,
    output logic [15:0] count
);

    logic [15:0] binary;
    logic [15:0] binary_next;
    logic [15:0] gray;
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;

    // Counter on div
    // The count crosses to ckr in Gray code, so a sample taken while it
    // changes is off by at most one.
    assign binary_next = binary + 16'd1;

    always_ff @(posedge div or posedge rst) begin
        if (rst) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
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

    function automatic logic [15:0] from_gray(input logic [15:0] code);
        logic [15:0] value;
        value[15] = code[15];
        for (int i = 14; i >= 0; i--)
            value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    assign count = from_gray(gray_sync);

endmodule
