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
    input  logic        hold,
    input  logic        shift_enable,
    input  logic        headroom,
    output logic [15:0] a,
    output logic [15:0] a_late,
    output logic [3:0]  p,
    output logic        carry,
    output logic        shift,
    output logic        shift_late,
    output logic        shift_live_late
);

    localparam logic [1:0]  FRACTIONAL = 2'd0;
    localparam logic [1:0]  INTEGER    = 2'd1;
    localparam logic [15:0] A_HOLD     = 16'hF000;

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

    // Training shift
    // Near an integer and at slow fractions, a seeded shift of one DCO cycle
    // is added to the divider count and matched by g codes on the DTC, so the
    // edges meet as before and only a gain error shows at bb. The shift needs
    // a modulus one step either side of its usual value and DTC codes up to
    // g * (2 - a), so it runs only where both fit. On a wrap of a small frac
    // the shift is dropped with the carry, and on the missing carry of a frac
    // near 1 it is held, which keeps the modulus within 16 to 31.
    //
    // Near an integer a stays where it started for a thousand cycles or more,
    // which at ff leaves no room for g * (2 - a). There the accumulator is
    // held at 15/16 while g trains, so the shift fits up to g = 955 codes,
    // and the loop runs at the integer ratio, less than 51 ppm away. On
    // release a carries on from 15/16 and the integral path takes up the
    // small frequency step.
    logic [14:0] sequence_bits;
    logic        fractional;
    logic [5:0]  modulus_usual;
    logic        in_range;
    logic        wrap;
    logic        live;
    logic        shift_next;
    logic [5:0]  modulus_shifted;
    logic        shift_early;
    logic        shift_live;
    logic        shift_live_early;

    assign fractional      = run && modulus_select == FRACTIONAL;
    assign modulus_usual   = {1'b0, n_int} + {5'd0, frac[15]};
    assign in_range        = modulus_usual >= 6'd17 && modulus_usual <= 6'd30;
    assign wrap            = sum[16] != frac[15];
    assign live            = fractional && shift_enable && in_range && headroom && !wrap;
    assign shift_next      = !fractional ? 1'b0
                           : wrap        ? frac[15] && shift
                           :               live && sequence_bits[14];
    assign modulus_shifted = fractional ? modulus + {5'd0, shift_next} - {5'd0, shift} : modulus;

    // Accumulator and its two-edge history
    // The accumulator restarts from zero whenever the modulator is stopped.
    logic [15:0] a_next;

    assign a_next = !run ? 16'd0 : (hold && fractional) ? A_HOLD : sum[15:0];

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            a                <= '0;
            a_early          <= '0;
            a_late           <= '0;
            p                <= 4'd9;
            carry            <= 1'b0;
            sequence_bits    <= 15'h2B4D;
            shift            <= 1'b0;
            shift_early      <= 1'b0;
            shift_late       <= 1'b0;
            shift_live       <= 1'b0;
            shift_live_early <= 1'b0;
            shift_live_late  <= 1'b0;
        end else begin
            a                <= a_next;
            a_early          <= a;
            a_late           <= a_early;
            p                <= to_program(modulus_shifted);
            carry            <= modulus_select == FRACTIONAL && sum[16];
            sequence_bits    <= {sequence_bits[13:0], sequence_bits[14] ^ sequence_bits[13]};
            shift            <= shift_next;
            shift_early      <= shift;
            shift_late       <= shift_early;
            shift_live       <= live;
            shift_live_early <= shift_live;
            shift_live_late  <= shift_live_early;
        end
    end

endmodule
