// -----------------------------------------------------------------------------
// pll_regs.sv  Register block of the PLL control logic
// -----------------------------------------------------------------------------

module pll_regs (
    input  logic        ckr,
    input  logic        rst,

    // Bus
    input  logic        bus_write,
    input  logic [5:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        bus_error,

    // Control fields
    output logic        enable,
    output logic        preset_start,
    output logic        hold,
    output logic        monitor_request,
    output logic        trim_enable,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic [6:0]  cb_preset,
    output logic [19:0] fbi_preset,
    output logic [17:0] g_preset,
    output logic [9:0]  alpha,
    output logic [15:0] beta,
    output logic [10:0] mu,
    output logic [10:0] mu_start,
    output logic [15:0] mu_cycles,
    output logic [2:0]  gear_top,
    output logic [15:0] gear_cycles,
    output logic [11:0] trim_target,
    output logic [2:0]  dither_size,
    output logic [7:0]  kdco_preset,
    output logic [9:0]  lock_sum,
    output logic [9:0]  loss_sum,
    output logic [15:0] monitor_min,
    output logic [15:0] monitor_max,

    // Status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        monitor_done,
    input  logic        monitor_taken,
    input  logic        monitor_fail,
    input  logic        g_limit,
    input  logic        lock_lost,
    input  logic [3:0]  fail_cause,
    input  logic [15:0] monitor_step,
    input  logic [15:0] kdco_count,
    input  logic signed [12:0] rho_sum,
    input  logic [17:0] g,
    input  logic [9:0]  alpha_now,
    input  logic [15:0] beta_now,
    input  logic [6:0]  cb,
    input  logic [9:0]  fb
);

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------

    localparam logic [5:0] CONTROL      = 6'h00;
    localparam logic [5:0] N_INT        = 6'h01;
    localparam logic [5:0] FRAC         = 6'h02;
    localparam logic [5:0] CB_PRESET    = 6'h03;
    localparam logic [5:0] FBI_INT      = 6'h04;
    localparam logic [5:0] FBI_FRAC     = 6'h05;
    localparam logic [5:0] G_LOW        = 6'h06;
    localparam logic [5:0] G_HIGH       = 6'h07;
    localparam logic [5:0] ALPHA        = 6'h08;
    localparam logic [5:0] BETA         = 6'h09;
    localparam logic [5:0] MU           = 6'h0A;
    localparam logic [5:0] MU_START     = 6'h0B;
    localparam logic [5:0] MU_CYCLES    = 6'h0C;
    localparam logic [5:0] GEAR_TOP     = 6'h0D;
    localparam logic [5:0] GEAR_CYCLES  = 6'h0E;
    localparam logic [5:0] TRIM_TARGET  = 6'h0F;
    localparam logic [5:0] LOCK_SUM     = 6'h10;
    localparam logic [5:0] LOSS_SUM     = 6'h11;
    localparam logic [5:0] MONITOR_MIN  = 6'h12;
    localparam logic [5:0] MONITOR_MAX  = 6'h13;
    localparam logic [5:0] DITHER       = 6'h14;
    localparam logic [5:0] KDCO_PRESET  = 6'h15;

    localparam logic [5:0] STATUS       = 6'h20;
    localparam logic [5:0] MONITOR_STEP = 6'h21;
    localparam logic [5:0] KDCO_COUNT   = 6'h22;
    localparam logic [5:0] G_NOW_LOW    = 6'h23;
    localparam logic [5:0] G_NOW_HIGH   = 6'h24;
    localparam logic [5:0] ALPHA_NOW    = 6'h25;
    localparam logic [5:0] BETA_NOW     = 6'h26;
    localparam logic [5:0] CB_NOW       = 6'h27;
    localparam logic [5:0] FB_NOW       = 6'h28;
    localparam logic [5:0] RHO_SUM      = 6'h29;

    // -------------------------------------------------------------------------
    // Writable fields
    // -------------------------------------------------------------------------

    always_ff @(posedge ckr or posedge rst) begin
        if (rst) begin
            enable          <= 1'b0;
            preset_start    <= 1'b0;
            hold            <= 1'b0;
            monitor_request <= 1'b0;
            trim_enable     <= 1'b1;
            n_int           <= 5'd25;
            frac            <= 16'h999A;
            cb_preset       <= 7'd64;
            fbi_preset      <= 20'd524288;
            g_preset        <= 18'd84992;
            alpha           <= 10'd32;
            beta            <= 16'd320;
            mu              <= 11'd32;
            mu_start        <= 11'd1024;
            mu_cycles       <= 16'd192;
            gear_top        <= 3'd7;
            gear_cycles     <= 16'd128;
            trim_target     <= 12'd1767;
            lock_sum        <= 10'd160;
            loss_sum        <= 10'd384;
            monitor_min     <= 16'd40;
            monitor_max     <= 16'd200;
            dither_size     <= 3'd1;
            kdco_preset     <= 8'd24;
        end else begin
            // Monitor request pending
            // The sequencer takes the request in track alone, so a write of 1
            // is kept until then. A write with enable clear drops it, and a
            // write on the edge that takes an earlier one is kept.
            if (monitor_taken)
                monitor_request <= 1'b0;
            if (bus_write) begin
                case (bus_address)
                    CONTROL: begin
                        enable       <= bus_write_data[0];
                        preset_start <= bus_write_data[1];
                        hold         <= bus_write_data[2];
                        trim_enable  <= bus_write_data[4];
                        if (!bus_write_data[0])
                            monitor_request <= 1'b0;
                        else if (bus_write_data[3])
                            monitor_request <= 1'b1;
                    end
                    N_INT:       n_int             <= bus_write_data[4:0];
                    FRAC:        frac              <= bus_write_data;
                    CB_PRESET:   cb_preset         <= bus_write_data[6:0];
                    FBI_INT:     fbi_preset[19:10] <= bus_write_data[9:0];
                    FBI_FRAC:    fbi_preset[9:0]   <= bus_write_data[9:0];
                    G_LOW:       g_preset[15:0]    <= bus_write_data;
                    G_HIGH:      g_preset[17:16]   <= bus_write_data[1:0];
                    ALPHA:       alpha             <= bus_write_data[9:0];
                    BETA:        beta              <= bus_write_data;
                    MU:          mu                <= bus_write_data[10:0];
                    MU_START:    mu_start          <= bus_write_data[10:0];
                    MU_CYCLES:   mu_cycles         <= bus_write_data;
                    GEAR_TOP:    gear_top          <= bus_write_data[2:0];
                    GEAR_CYCLES: gear_cycles       <= bus_write_data;
                    TRIM_TARGET: trim_target       <= bus_write_data[11:0];
                    LOCK_SUM:    lock_sum          <= bus_write_data[9:0];
                    LOSS_SUM:    loss_sum          <= bus_write_data[9:0];
                    MONITOR_MIN: monitor_min       <= bus_write_data;
                    MONITOR_MAX: monitor_max       <= bus_write_data;
                    DITHER:      dither_size       <= bus_write_data[2:0];
                    KDCO_PRESET: kdco_preset       <= bus_write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Status fields are read only, so a write to them is an error like an unused address.
    always_comb begin
        case (bus_address)
            CONTROL, N_INT, FRAC, CB_PRESET, FBI_INT, FBI_FRAC, G_LOW, G_HIGH, ALPHA, BETA,
            MU, MU_START, MU_CYCLES, GEAR_TOP, GEAR_CYCLES, TRIM_TARGET, LOCK_SUM, LOSS_SUM,
            MONITOR_MIN, MONITOR_MAX, DITHER, KDCO_PRESET:
                bus_error = 1'b0;
            default:
                bus_error = bus_write;
        endcase
    end

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    logic [15:0] field_data;
    logic [15:0] status_data;

    // Fields from 0x00 and status from 0x20, told apart by bits 5 and 4
    always_comb begin
        case (bus_address[4:0])
            CONTROL[4:0]:      field_data = {11'd0, trim_enable, 1'b0, hold, preset_start, enable};
            N_INT[4:0]:        field_data = {11'd0, n_int};
            FRAC[4:0]:         field_data = frac;
            CB_PRESET[4:0]:    field_data = {9'd0, cb_preset};
            FBI_INT[4:0]:      field_data = {6'd0, fbi_preset[19:10]};
            FBI_FRAC[4:0]:     field_data = {6'd0, fbi_preset[9:0]};
            G_LOW[4:0]:        field_data = g_preset[15:0];
            G_HIGH[4:0]:       field_data = {14'd0, g_preset[17:16]};
            ALPHA[4:0]:        field_data = {6'd0, alpha};
            BETA[4:0]:         field_data = beta;
            MU[4:0]:           field_data = {5'd0, mu};
            MU_START[4:0]:     field_data = {5'd0, mu_start};
            MU_CYCLES[4:0]:    field_data = mu_cycles;
            GEAR_TOP[4:0]:     field_data = {13'd0, gear_top};
            GEAR_CYCLES[4:0]:  field_data = gear_cycles;
            TRIM_TARGET[4:0]:  field_data = {4'd0, trim_target};
            LOCK_SUM[4:0]:     field_data = {6'd0, lock_sum};
            LOSS_SUM[4:0]:     field_data = {6'd0, loss_sum};
            MONITOR_MIN[4:0]:  field_data = monitor_min;
            MONITOR_MAX[4:0]:  field_data = monitor_max;
            DITHER[4:0]:       field_data = {13'd0, dither_size};
            KDCO_PRESET[4:0]:  field_data = {8'd0, kdco_preset};
            default:           field_data = '0;
        endcase

        case (bus_address[3:0])
            STATUS[3:0]:       status_data = {fail_cause, 1'b0, monitor_request, lock_lost, g_limit,
                                              monitor_fail, monitor_done && !monitor_request, cal_fail,
                                              lock, state};
            MONITOR_STEP[3:0]: status_data = monitor_step;
            KDCO_COUNT[3:0]:   status_data = kdco_count;
            G_NOW_LOW[3:0]:    status_data = g[15:0];
            G_NOW_HIGH[3:0]:   status_data = {14'd0, g[17:16]};
            ALPHA_NOW[3:0]:    status_data = {6'd0, alpha_now};
            BETA_NOW[3:0]:     status_data = beta_now;
            CB_NOW[3:0]:       status_data = {9'd0, cb};
            FB_NOW[3:0]:       status_data = {6'd0, fb};
            RHO_SUM[3:0]:      status_data = {{3{rho_sum[12]}}, rho_sum};
            default:           status_data = '0;
        endcase

        if (bus_address[5])
            bus_read_data = bus_address[4] ? '0 : status_data;
        else
            bus_read_data = field_data;
    end

endmodule
