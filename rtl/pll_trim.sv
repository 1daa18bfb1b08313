// -----------------------------------------------------------------------------
// pll_trim.sv  Loop-gain trim from the spread of the bb sums
// -----------------------------------------------------------------------------

module pll_trim (
    input  logic        ckr,
    input  logic        rst,
    input  logic        load,
    input  logic [9:0]  alpha_load,
    input  logic [15:0] beta_load,
    input  logic        run,
    input  logic        bb,
    input  logic [9:0]  target,
    output logic [9:0]  alpha,
    output logic [15:0] beta
);

    // The sum of 2bb - 1 over 64 cycles spreads as the DCO wander over the
    // correction one decision makes, so its mean square falls as the loop
    // gain rises whatever the noise. It is averaged over 32 blocks, and a
    // mean square above the target means a loop slower than intended.
    logic [10:0]       cycle;
    logic signed [7:0] block;
    logic signed [7:0] block_next;
    logic [18:0]       squares;
    logic [18:0]       squares_next;
    logic [13:0]       mean;
    logic [13:0]       goal;
    logic              slow;
    logic              fast;
    logic              far;
    logic [9:0]        alpha_step;
    logic [15:0]       beta_step;

    assign block_next   = bb ? block + 8'sd1 : block - 8'sd1;
    assign squares_next = squares + 19'(block_next * block_next);
    assign mean         = squares_next[18:5];
    assign goal         = {4'd0, target};

    // Steps of 1/16 outside 25 % of the target, 1/4 outside a factor of 2
    assign slow       = mean > goal + (goal >> 2);
    assign fast       = mean < goal - (goal >> 2);
    assign far        = mean > (goal << 1) || mean < (goal >> 1);
    assign alpha_step = far ? ((alpha[9:2] == '0) ? 10'd1 : {2'd0, alpha[9:2]})
                            : ((alpha[9:4] == '0) ? 10'd1 : {4'd0, alpha[9:4]});
    assign beta_step  = far ? ((beta[15:2] == '0) ? 16'd1 : {2'd0, beta[15:2]})
                            : ((beta[15:4] == '0) ? 16'd1 : {4'd0, beta[15:4]});

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            alpha   <= 10'd32;
            beta    <= 16'd320;
            cycle   <= '0;
            block   <= '0;
            squares <= '0;
        end else if (load) begin
            alpha   <= alpha_load;
            beta    <= beta_load;
            cycle   <= '0;
            block   <= '0;
            squares <= '0;
        end else if (!run) begin
            cycle   <= '0;
            block   <= '0;
            squares <= '0;
        end else begin
            cycle <= cycle + 11'd1;
            if (cycle[5:0] != 6'd63)
                block <= block_next;
            else begin
                block <= '0;
                if (cycle != '1)
                    squares <= squares_next;
                else begin
                    squares <= '0;
                    if (slow && alpha <= 10'd1023 - alpha_step && beta <= 16'hFFFF - beta_step) begin
                        alpha <= alpha + alpha_step;
                        beta  <= beta + beta_step;
                    end else if (fast && alpha > alpha_step && beta > beta_step) begin
                        alpha <= alpha - alpha_step;
                        beta  <= beta - beta_step;
                    end
                end
            end
        end
    end

endmodule
