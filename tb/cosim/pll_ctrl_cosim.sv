// -----------------------------------------------------------------------------
// pll_ctrl_cosim.sv  pll_ctrl wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module pll_ctrl_cosim (
    /* verilator lint_off UNUSEDSIGNAL */
    // in[3] (div) is reserved for the counters of the band search.
    input  logic [3:0]  in,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [30:0] out
);

    // Preset file
    localparam int PRESETS = 12;

    logic [31:0] preset [PRESETS];
    logic [31:0] preset_max [PRESETS];
    int          trace;

    initial begin
        int probe;

        preset_max = '{32'd31, 32'hFFFF, 32'd127, 32'hFFFFF, 32'h3FFFF, 32'd15,
                       32'd255, 32'd255, 32'd6, 32'hFFFF, 32'hFFFF, 32'hFFFF};
        for (int i = 0; i < PRESETS; i++)
            preset[i] = 32'hFFFFFFFF;

        probe = $fopen("pll_preset.mem", "r");
        if (probe == 0)
            $fatal(1, "pll_ctrl_cosim: pll_preset.mem not found in the run folder");
        $fclose(probe);
        $readmemh("pll_preset.mem", preset);

        // An unread line keeps the all-ones fill and fails here.
        for (int i = 0; i < PRESETS; i++)
            if (preset[i] > preset_max[i])
                $fatal(1, "pll_ctrl_cosim: preset line %0d is missing or out of range", i);
        if (preset[0] < 32'd16)
            $fatal(1, "pll_ctrl_cosim: n_int below 16");

        trace = $fopen("pll_trace.csv", "w");
        if (trace == 0)
            $fatal(1, "pll_ctrl_cosim: cannot write pll_trace.csv");
        $fwrite(trace, "cycle,a,carry,p,d,fb,fbi,g,bb\n");
        $fflush(trace);
    end

    // Logic
    logic        ckr;
    logic        rst;
    logic        bb;
    logic [6:0]  cb;
    logic [9:0]  fb;
    logic [3:0]  p;
    logic [9:0]  d;
    logic [15:0] a;
    logic [17:0] g;
    logic [19:0] fbi;
    logic        g_limit;

    assign ckr = in[0];
    assign rst = in[1];
    assign bb  = in[2];

    pll_ctrl logic_core (
        .ckr         (ckr),
        .rst         (rst),
        .bb          (bb),
        .n_int       (preset[0][4:0]),
        .frac        (preset[1][15:0]),
        .cb_preset   (preset[2][6:0]),
        .fbi_preset  (preset[3][19:0]),
        .g_preset    (preset[4][17:0]),
        .alpha       (preset[5][3:0]),
        .beta        (preset[6][7:0]),
        .mu          (preset[7][7:0]),
        .gear        (preset[8][2:0]),
        .gear_cycles (preset[9][15:0]),
        .loop_start  (preset[10][15:0]),
        .lms_start   (preset[11][15:0]),
        .cb          (cb),
        .fb          (fb),
        .p           (p),
        .d           (d),
        .a           (a),
        .g           (g),
        .fbi         (fbi),
        .g_limit     (g_limit)
    );

    assign out = {d, p, fb, cb};

    // Trace
    // A line is written on the falling edge, after the rising edge's update,
    // with a and bb as they were when that edge used them.
    int          cycle;
    logic [15:0] a_used;
    logic        bb_used;
    logic        bb_next;
    logic        carry;
    logic        logging;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            cycle   <= -1;
            a_used  <= '0;
            bb_used <= 1'b0;
            logging <= 1'b0;
        end else begin
            cycle   <= cycle + 1;
            a_used  <= a;
            bb_used <= bb_next;
            logging <= 1'b1;
        end
    end

    always_ff @(negedge ckr or posedge rst) begin
        if (rst)
            bb_next <= 1'b0;
        else
            bb_next <= bb;
    end

    assign carry = ({1'b0, a_used} + {1'b0, preset[1][15:0]}) > 17'hFFFF;

    always @(negedge ckr) begin
        if (logging) begin
            $fwrite(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n",
                    cycle, a_used, carry, p, d, fb, fbi, g, bb_used);
            $fflush(trace);
        end
    end

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = g_limit;
    /* verilator lint_on UNUSEDSIGNAL */

endmodule
