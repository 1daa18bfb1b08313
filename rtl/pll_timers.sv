// -----------------------------------------------------------------------------
// pll_timers.sv  Start timers of the loop, gear and LMS
// -----------------------------------------------------------------------------

module pll_timers (
    input  logic        ckr,
    input  logic        rst,
    input  logic [2:0]  gear,
    input  logic [15:0] gear_cycles,
    input  logic [15:0] loop_start,
    input  logic [15:0] lms_start,
    output logic        live,
    output logic        loop_on,
    output logic        lms_on,
    output logic [2:0]  gear_now
);

    logic [16:0] cycle;
    logic [16:0] gear_end;

    // Reference cycles since reset, saturating above every start time
    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            cycle <= '0;
            live  <= 1'b0;
        end else begin
            live <= 1'b1;
            if (cycle != '1)
                cycle <= cycle + 17'd1;
        end
    end

    assign gear_end = {1'b0, loop_start} + {1'b0, gear_cycles};
    assign loop_on  = cycle >= {1'b0, loop_start};
    assign lms_on   = cycle >= {1'b0, lms_start};

    // Start gear, then one step to x1
    always_comb begin
        if (cycle >= gear_end)
            gear_now = 3'd0;
        else if (gear > 3'd6)
            gear_now = 3'd6;
        else
            gear_now = gear;
    end

endmodule
