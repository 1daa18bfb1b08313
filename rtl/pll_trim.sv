// -----------------------------------------------------------------------------
// pll_trim.sv  Loop-gain trim from the lag-1 autocorrelation of bb
// -----------------------------------------------------------------------------

module pll_trim (
    input  logic        ckr,
    input  logic        rst,
    input  logic        load,
    input  logic [9:0]  alpha_load,
    input  logic [15:0] beta_load,
    input  logic        run,
    input  logic        window_done,
    input  logic [10:0] transitions,
    input  logic [9:0]  target,
    output logic [9:0]  alpha,
    output logic [15:0] beta
);

    // Over a window of W cycles r1 = 1 - 2T/W, with T the sign changes of bb.
    // Few changes mean a high r1 and a loop slower than the target, so alpha
    // rises. Each step is 1/16 of the gain, beta follows in proportion, and
    // nothing changes within 1/16 of the target.
    logic [10:0] band;
    logic        slow;
    logic        fast;
    logic [9:0]  alpha_step;
    logic [15:0] beta_step;

    assign band       = {5'd0, target[9:4]};
    assign slow       = transitions + band < {1'b0, target};
    assign fast       = transitions > {1'b0, target} + band;
    assign alpha_step = (alpha[9:4] == '0) ? 10'd1 : {4'd0, alpha[9:4]};
    assign beta_step  = (beta[15:4] == '0) ? 16'd1 : {4'd0, beta[15:4]};

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            alpha <= 10'd32;
            beta  <= 16'd320;
        end else if (load) begin
            alpha <= alpha_load;
            beta  <= beta_load;
        end else if (run && window_done) begin
            if (slow && alpha <= 10'd1023 - alpha_step && beta <= 16'hFFFF - beta_step) begin
                alpha <= alpha + alpha_step;
                beta  <= beta + beta_step;
            end else if (fast && alpha > alpha_step && beta > beta_step) begin
                alpha <= alpha - alpha_step;
                beta  <= beta - beta_step;
            end
        end
    end

endmodule
