// -----------------------------------------------------------------------------
// divider_model.v  Behavioural 16-to-31 divider for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// vlnggen reorders ports, so the model has one input and one output vector:
// in = {p[3:0], ckd} and out = {div, divb}.
module divider_model (
    input  wire [4:0] in,
    output wire [1:0] out
);
    wire       ckd     = in[0];
    wire [3:0] word    = in[4:1];

    reg  [4:0] count;
    reg  [4:0] half;
    reg        div;

    initial begin
        count = 5'd0;
        half  = 5'd0;
        div   = 1'b0;
    end

    // Modulus 16 + p, read at the div edge that opens the division cycle
    always @(posedge ckd) begin
        if (count == 5'd0) begin
            count <= 5'd15 + {1'b0, word};
            half  <= (5'd15 + {1'b0, word}) >> 1;
            div   <= 1'b1;
        end else begin
            count <= count - 5'd1;
            if (count == half)
                div <= 1'b0;
        end
    end

    assign out = {div, ~div};
endmodule
