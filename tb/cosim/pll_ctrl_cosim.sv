// -----------------------------------------------------------------------------
// pll_ctrl_cosim.sv  pll_ctrl wrapped for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module pll_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [31:0] out
);

    // -------------------------------------------------------------------------
    // Register writes from pll_regs.mem
    // -------------------------------------------------------------------------

    localparam int MAX_WRITES = 256;

    logic [5:0]  write_address [MAX_WRITES];
    logic [15:0] write_data [MAX_WRITES];
    int          write_edge [MAX_WRITES + 1];
    int          writes;
    int          trace;

    function automatic int hex_digit(input byte character);
        if (character >= "0" && character <= "9")
            return int'(character) - int'("0");
        else if (character >= "a" && character <= "f")
            return int'(character) - int'("a") + 10;
        else if (character >= "A" && character <= "F")
            return int'(character) - int'("A") + 10;
        else
            return -1;
    endfunction

    function automatic bit is_blank(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    // A line holds two hex numbers separated by blanks, the address and the data,
    // and may add a third, the ckr edge from reset at which the write may land
    // at the earliest. Returns the count of numbers found, or -1 for any other
    // character or a number too long.
    function automatic int parse_line(input string line, output int address, output logic [15:0] data,
                                      output int edge_index);
        int  values [3];
        int  found = 0;
        int  digits = 0;
        int  digit;

        values[0] = 0;
        values[1] = 0;
        values[2] = 0;
        for (int i = 0; i < line.len(); i++) begin
            if (is_blank(line.getc(i))) begin
                if (digits > 0)
                    found++;
                digits = 0;
            end else begin
                digit = hex_digit(line.getc(i));
                if (digit < 0 || found > 2 || digits == (found == 2 ? 7 : 4))
                    return -1;
                values[found] = values[found] * 16 + digit;
                digits++;
            end
        end
        if (digits > 0)
            found++;
        address    = values[0];
        data       = 16'(values[1]);
        edge_index = values[2];
        return found;
    endfunction

    initial begin
        int          file;
        int          number;
        int          address;
        logic [15:0] data;
        int          edge_index;
        int          found;
        string       line;

        writes = 0;
        file = $fopen("pll_regs.mem", "r");
        if (file == 0)
            $fatal(1, "pll_ctrl_cosim: pll_regs.mem not found in the run folder");
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            found = parse_line(line, address, data, edge_index);
            if (found == 0)
                continue;
            if (found < 2 || address > 63)
                $fatal(1, "pll_ctrl_cosim: pll_regs.mem line %0d is garbled: %s", number, line);
            if (writes == MAX_WRITES)
                $fatal(1, "pll_ctrl_cosim: pll_regs.mem holds more than %0d writes", MAX_WRITES);
            write_address[writes] = 6'(address);
            write_data[writes]    = data;
            write_edge[writes]    = edge_index;
            writes++;
        end
        $fclose(file);

        trace = $fopen("pll_trace.csv", "w");
        if (trace == 0)
            $fatal(1, "pll_ctrl_cosim: cannot write pll_trace.csv");
        $fwrite(trace, "cycle,state,a,carry,p,d,cb,fb,fbi,g,bb,lock,cal_fail,alpha,beta,mu,mon_step,gear,rho\n");
        $fflush(trace);
    end

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------

    logic        ckr;
    logic        rst;
    logic        bb;
    logic        div;
    logic [6:0]  cb;
    logic [9:0]  fb;
    logic [3:0]  p;
    logic [9:0]  d;
    logic [3:0]  state;
    logic [15:0] a;
    logic        carry;
    logic [17:0] g;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [23:0] fbi;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0]  gear;
    logic        lock;
    logic        cal_fail;
    logic [9:0]  alpha_now;
    logic [15:0] beta_now;
    logic [10:0] mu_now;
    logic [15:0] monitor_step;
    logic signed [12:0] rho_sum;
    logic        bus_write;
    logic [5:0]  bus_address;
    logic [15:0] bus_write_data;
    logic        bus_error;
    int          write_index;
    logic        halt;
    int          fail_cycles;

    assign ckr = in[0];
    assign rst = in[1];
    assign bb  = in[2];
    assign div = in[3];

    // Writes in order, one a ckr edge from the first edge after reset, each no
    // earlier than its own edge
    int ckr_edges;

    assign bus_write      = write_index < writes && ckr_edges >= write_edge[write_index];
    assign bus_address    = bus_write ? write_address[write_index] : 6'd0;
    assign bus_write_data = bus_write ? write_data[write_index] : 16'd0;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            write_index <= 0;
            ckr_edges   <= 0;
        end else begin
            ckr_edges <= ckr_edges + 1;
            if (bus_write) begin
                if (bus_error)
                    $fatal(1, "pll_ctrl_cosim: pll_regs.mem writes unknown address %0h", bus_address);
                write_index <= write_index + 1;
            end
        end
    end

    /* verilator lint_off PINCONNECTEMPTY */
    pll_ctrl logic_core (
        .ckr            (ckr),
        .rst            (rst),
        .bb             (bb),
        .div            (div),
        .bus_write      (bus_write),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_read_data  (),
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
    /* verilator lint_on PINCONNECTEMPTY */

    assign out = {halt, d, p, fb, cb};

    // -------------------------------------------------------------------------
    // Halt
    // -------------------------------------------------------------------------

    // FAIL holds until enable is written low, so once every write is done and the
    // state has stayed there for a while nothing more can change. halt lets the
    // deck end the run there rather than at its full length.
    localparam logic [3:0] FAIL_STATE  = 4'd10;
    localparam int         HALT_CYCLES = 64;

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            fail_cycles <= 0;
            halt        <= 1'b0;
        end else if (state == FAIL_STATE && write_index == writes) begin
            if (fail_cycles < HALT_CYCLES)
                fail_cycles <= fail_cycles + 1;
            else
                halt <= 1'b1;
        end else begin
            fail_cycles <= 0;
            halt        <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Trace
    // -------------------------------------------------------------------------

    // A line is written on the falling edge, after the rising edge's update,
    // with a and bb as they were when that edge used them.
    int          cycle;
    logic [15:0] a_used;
    logic        bb_used;
    logic        bb_next;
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

    always @(negedge ckr) begin
        if (logging) begin
            $fwrite(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n",
                    cycle, state, a_used, carry, p, d, cb, fb, fbi[23:4], g, bb_used, lock, cal_fail,
                    alpha_now, beta_now, mu_now, monitor_step, gear, rho_sum);
            $fflush(trace);
        end
    end

endmodule
