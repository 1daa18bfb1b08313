// -----------------------------------------------------------------------------
// pll_ctrl.sv  Control logic of the fractional-N PLL
// -----------------------------------------------------------------------------

module pll_ctrl (
    input  logic        ckr,
    input  logic        rst,
    input  logic        bb,

    // Register fields
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    input  logic [6:0]  cb_preset,
    input  logic [19:0] fbi_preset,
    input  logic [17:0] g_preset,
    input  logic [3:0]  alpha,
    input  logic [7:0]  beta,
    input  logic [7:0]  mu,
    input  logic [2:0]  gear,
    input  logic [15:0] gear_cycles,
    input  logic [15:0] loop_start,
    input  logic [15:0] lms_start,

    // Codes
    output logic [6:0]  cb,
    output logic [9:0]  fb,
    output logic [3:0]  p,
    output logic [9:0]  d,

    // Observation
    output logic [15:0] a,
    output logic [17:0] g,
    output logic [19:0] fbi,
    output logic        g_limit
);

    logic        live;
    logic        loop_on;
    logic        lms_on;
    logic [2:0]  gear_now;
    logic        bb_held;
    logic [15:0] a_late;

    // Decision capture
    // The retimer launches bb on the rising edge of ckr, so it is taken on the
    // falling edge to leave half a cycle of margin against skew either way.
    always_ff @(negedge ckr or posedge rst) begin
        if (rst)
            bb_held <= 1'b0;
        else
            bb_held <= bb;
    end

    // Band code, a preset until the band search is added
    assign cb = cb_preset;

    pll_timers timers (
        .ckr         (ckr),
        .rst         (rst),
        .gear        (gear),
        .gear_cycles (gear_cycles),
        .loop_start  (loop_start),
        .lms_start   (lms_start),
        .live        (live),
        .loop_on     (loop_on),
        .lms_on      (lms_on),
        .gear_now    (gear_now)
    );

    pll_dsm dsm (
        .ckr    (ckr),
        .rst    (rst),
        .live   (live),
        .n_int  (n_int),
        .frac   (frac),
        .a      (a),
        .a_late (a_late),
        .p      (p)
    );

    pll_dtc_code dtc_code (
        .ckr  (ckr),
        .rst  (rst),
        .live (live),
        .a    (a),
        .g    (g),
        .d    (d)
    );

    pll_filter filter (
        .ckr        (ckr),
        .rst        (rst),
        .live       (live),
        .loop_on    (loop_on),
        .bb         (bb_held),
        .alpha      (alpha),
        .beta       (beta),
        .gear       (gear_now),
        .fbi_preset (fbi_preset),
        .fb         (fb),
        .fbi        (fbi)
    );

    // With frac at zero a stays at zero, and the LMS would only integrate
    // the phase decisions, so it is frozen.
    pll_lms lms (
        .ckr      (ckr),
        .rst      (rst),
        .live     (live),
        .lms_on   (lms_on),
        .frozen   (frac == 16'd0),
        .bb       (bb_held),
        .a_late   (a_late),
        .mu       (mu),
        .g_preset (g_preset),
        .g        (g),
        .g_limit  (g_limit)
    );

endmodule
