// -----------------------------------------------------------------------------
// pll_filter.sv  Proportional-integral filter of the bang-bang decisions
// -----------------------------------------------------------------------------

module pll_filter (
    input  logic        ckr,
    input  logic        rst,
    input  logic        run,
    input  logic        load,
    input  logic [23:0] load_value,
    input  logic        force_code,
    input  logic [9:0]  forced,
    input  logic        bb,
    input  logic [9:0]  alpha,
    input  logic [15:0] beta,
    input  logic [2:0]  gear,
    output logic [9:0]  fb,
    output logic [23:0] fbi
);

    localparam logic [23:0] FBI_MAX = '1;

    logic [13:0]        residue;
    logic [16:0]        kp;
    logic [22:0]        ki;
    logic               down;
    logic [18:0]        proportional;
    logic [24:0]        integral_up;
    logic [24:0]        integral_down;
    logic [24:0]        carried;
    logic signed [27:0] shaped;
    logic [23:0]        fbi_next;
    logic [9:0]         fb_next;
    logic [13:0]        residue_next;

    // Gains shifted by the gear
    // alpha is in 1/32 LSB, so the proportional step enters the 10.14 sum at bit 9.
    assign kp = {7'd0, alpha} << gear;
    assign ki = {7'd0, beta} << gear;

    // bb high means the DCO leads, so both paths step down.
    // A step down adds the inverted gain and a carry, so each path keeps one
    // adder for both signs.
    assign down         = run && bb;
    assign proportional = {2'b00, run ? kp : 17'd0} ^ {19{down}};

    // Both integral steps are formed ahead of bb, which only selects one.
    assign integral_up   = {1'b0, fbi} + {2'd0, ki};
    assign integral_down = {1'b0, fbi} - {2'd0, ki};
    assign fbi_next      = bb ? (integral_down[24] ? 24'd0 : integral_down[23:0])
                              : (integral_up[24] ? FBI_MAX : integral_up[23:0]);

    // First-order delta-sigma on the fine code
    // The fraction below one fine LSB is carried into the next cycle, so the
    // 10-bit code averages to the 10.14 value.
    // The residue is added ahead of the step, so the carry chain that bb
    // feeds starts at bit 9.
    assign carried = {1'b0, fbi} + {11'd0, residue};
    assign shaped  = $signed({{3'b000, carried[24:9]} + proportional + {18'd0, down}, carried[8:0]});

    always_comb begin
        if (shaped < 28'sd0) begin
            fb_next      = 10'd0;
            residue_next = '0;
        end else if (shaped >= 28'sd16777216) begin
            fb_next      = 10'd1023;
            residue_next = '0;
        end else begin
            fb_next      = shaped[23:14];
            residue_next = shaped[13:0];
        end
    end

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            fbi     <= 24'd8388608;
            fb      <= 10'd512;
            residue <= '0;
        end else begin
            if (load)
                fbi <= load_value;
            else if (run)
                fbi <= fbi_next;

            if (force_code) begin
                fb      <= forced;
                residue <= '0;
            end else begin
                fb      <= fb_next;
                residue <= residue_next;
            end
        end
    end

endmodule
