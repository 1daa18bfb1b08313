// -----------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of pll_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    logic        ckr = 1'b0;
    logic        rst = 1'b0;
    logic        bb  = 1'b0;
    logic        div = 1'b0;
    logic        bus_write = 1'b0;
    logic [5:0]  bus_address = 6'd0;
    logic [15:0] bus_write_data = 16'd0;
    logic [15:0] bus_read_data;
    logic        bus_error;
    logic [6:0]  cb;
    logic [9:0]  fb;
    logic [3:0]  p;
    logic [9:0]  d;
    logic [3:0]  state;
    logic [15:0] a;
    logic        carry;
    logic [17:0] g;
    logic [23:0] fbi;
    logic [2:0]  gear;
    logic        lock;
    logic        cal_fail;
    logic [9:0]  alpha_now;
    logic [15:0] beta_now;
    logic [10:0] mu_now;
    logic [15:0] monitor_step;
    logic [12:0] rho_sum;

    pll_ctrl dut (
        .ckr            (ckr),
        .rst            (rst),
        .bb             (bb),
        .div            (div),
        .bus_write      (bus_write),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_read_data  (bus_read_data),
        .bus_error      (bus_error),
        .cb             (cb),
        .fb             (fb),
        .p              (p),
        .d              (d),
        .state          (state),
        .a              (a),
        .carry          (carry),
        .g              (g),
        .fbi            (fbi),
        .gear           (gear),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .alpha_now      (alpha_now),
        .beta_now       (beta_now),
        .mu_now         (mu_now),
        .monitor_step   (monitor_step),
        .rho_sum        (rho_sum)
    );

    // ckr at 250 MHz, rising 2 ns after the reference, and div at 400 MHz
    always #2000 ckr = ~ckr;
    always #1250 div = ~div;

    // Outputs with an x or z bit, every read address included
    function automatic int unknown_outputs();
        int count = 0;
        count += $isunknown(bus_read_data);
        count += $isunknown(bus_error);
        count += $isunknown(cb);
        count += $isunknown(fb);
        count += $isunknown(p);
        count += $isunknown(d);
        count += $isunknown(state);
        count += $isunknown(a);
        count += $isunknown(carry);
        count += $isunknown(g);
        count += $isunknown(fbi);
        count += $isunknown(gear);
        count += $isunknown(lock);
        count += $isunknown(cal_fail);
        count += $isunknown(alpha_now);
        count += $isunknown(beta_now);
        count += $isunknown(mu_now);
        count += $isunknown(monitor_step);
        count += $isunknown(rho_sum);
        return count;
    endfunction

    int worst = 0;
    int now;

    task automatic sample();
        for (int address = 0; address < 64; address++) begin
            bus_address = 6'(address);
            #1;
            now = unknown_outputs();
            if (now > worst)
                worst = now;
        end
        bus_address = 6'd0;
    endtask

    task automatic write(input logic [5:0] address, input logic [15:0] data);
        @(negedge ckr);
        bus_write      = 1'b1;
        bus_address    = address;
        bus_write_data = data;
        @(negedge ckr);
        bus_write      = 1'b0;
    endtask

    initial begin
        // Reset over three edges
        #1000 rst = 1'b1;
        repeat (3) @(posedge ckr);
        #500 rst = 1'b0;
        sample();

        // Cold start through the band search and the FLL
        write(6'h00, 16'h0011);
        repeat (6) begin
            repeat (100) @(posedge ckr);
            bb = ~bb;
            #100;
            sample();
        end

        // Preset start with the loop, the LMS and the lock detector running
        write(6'h00, 16'h0000);
        write(6'h0E, 16'h0002);
        write(6'h0C, 16'h0002);
        write(6'h00, 16'h0013);
        repeat (16) begin
            @(posedge ckr);
            bb = ~bb;
            #100;
            sample();
        end

        $display("logic.x_outputs = %0d", worst);
        $finish;
    end

endmodule
