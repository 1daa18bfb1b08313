// -----------------------------------------------------------------------------
// pll_dsm.sv  First-order delta-sigma modulator of the divider modulus
// -----------------------------------------------------------------------------

module pll_dsm (
    input  logic        ckr,
    input  logic        rst,
    input  logic        live,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [15:0] a,
    output logic [15:0] a_late,
    output logic [3:0]  p
);

    logic [16:0] sum;
    logic [5:0]  modulus;
    logic [3:0]  p_next;
    logic [3:0]  p_idle;
    logic [3:0]  p_reg;
    logic [15:0] a_early;

    // Modulus from the carry
    assign sum     = {1'b0, a} + {1'b0, frac};
    assign modulus = {1'b0, n_int} + {5'd0, sum[16]};

    function automatic logic [3:0] to_program(input logic [5:0] m);
        if (m < 6'd16)
            return 4'd0;
        else if (m > 6'd31)
            return 4'd15;
        else
            return 4'(m - 6'd16);
    endfunction

    assign p_next = to_program(modulus);
    assign p_idle = to_program({1'b0, n_int});

    // Accumulator and its two-edge history
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            a       <= '0;
            a_early <= '0;
            a_late  <= '0;
            p_reg   <= '0;
        end else begin
            a       <= sum[15:0];
            a_early <= a;
            a_late  <= a_early;
            p_reg   <= p_next;
        end
    end

    // The divider sees the preset modulus until the first edge after reset.
    assign p = live ? p_reg : p_idle;

endmodule
