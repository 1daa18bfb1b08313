// -----------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of pll_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    logic        ckr = 1'b0;
    logic        rst = 1'b0;
    logic        bb  = 1'b0;
    logic [6:0]  cb;
    logic [9:0]  fb;
    logic [3:0]  p;
    logic [9:0]  d;
    logic [15:0] a;
    logic [17:0] g;
    logic [19:0] fbi;
    logic        g_limit;

    pll_ctrl dut (
        .ckr         (ckr),
        .rst         (rst),
        .bb          (bb),
        .n_int       (5'd25),
        .frac        (16'd39322),
        .cb_preset   (7'd64),
        .fbi_preset  (20'd524288),
        .g_preset    (18'd134400),
        .alpha       (4'd1),
        .beta        (8'd16),
        .mu          (8'd64),
        .gear        (3'd3),
        .gear_cycles (16'd4),
        .loop_start  (16'd2),
        .lms_start   (16'd3),
        .cb          (cb),
        .fb          (fb),
        .p           (p),
        .d           (d),
        .a           (a),
        .g           (g),
        .fbi         (fbi),
        .g_limit     (g_limit)
    );

    // ckr at 250 MHz, rising 2 ns after the reference
    always #2000 ckr = ~ckr;

    // Outputs with an x or z bit
    function automatic int unknown_outputs();
        int count = 0;
        count += $isunknown(cb);
        count += $isunknown(fb);
        count += $isunknown(p);
        count += $isunknown(d);
        count += $isunknown(a);
        count += $isunknown(g);
        count += $isunknown(fbi);
        count += $isunknown(g_limit);
        return count;
    endfunction

    int worst = 0;
    int now;

    initial begin
        // Reset over three edges
        #1000 rst = 1'b1;
        repeat (3) @(posedge ckr);
        #500 rst = 1'b0;

        // A few edges with the loop and the LMS running
        repeat (4) begin
            @(posedge ckr);
            bb = ~bb;
            #100;
            now = unknown_outputs();
            if (now > worst)
                worst = now;
        end
        repeat (8) @(posedge ckr);
        #100;
        now = unknown_outputs();
        if (now > worst)
            worst = now;

        $display("logic.x_outputs = %0d", worst);
        $finish;
    end

endmodule
