// -----------------------------------------------------------------------------
// pll_dsm.sv  First-order delta-sigma modulator of the divider modulus
// -----------------------------------------------------------------------------

module pll_dsm (
    input  logic        ckr,
    input  logic        rst,
    input  logic        run,
    input  logic [1:0]  modulus_select,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [15:0] a,
    output logic [15:0] a_late,
    output logic [3:0]  p,
    output logic        carry
);

    localparam logic [1:0] FRACTIONAL = 2'd0;
    localparam logic [1:0] INTEGER    = 2'd1;

    logic [16:0] sum;
    logic [5:0]  modulus;
    logic [15:0] a_early;

    // Modulus from the carry
    assign sum = {1'b0, a} + {1'b0, frac};

    always_comb begin
        case (modulus_select)
            FRACTIONAL: modulus = {1'b0, n_int} + {5'd0, sum[16]};
            INTEGER:    modulus = {1'b0, n_int};
            default:    modulus = 6'd16;
        endcase
    end

    function automatic logic [3:0] to_program(input logic [5:0] m);
        if (m < 6'd16)
            return 4'd0;
        else if (m > 6'd31)
            return 4'd15;
        else
            return 4'(m - 6'd16);
    endfunction

    // Accumulator and its two-edge history
    // The accumulator restarts from zero whenever the modulator is stopped.
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            a       <= '0;
            a_early <= '0;
            a_late  <= '0;
            p       <= 4'd9;
            carry   <= 1'b0;
        end else begin
            a       <= run ? sum[15:0] : 16'd0;
            a_early <= a;
            a_late  <= a_early;
            p       <= to_program(modulus);
            carry   <= modulus_select == FRACTIONAL && sum[16];
        end
    end

endmodule
