// -----------------------------------------------------------------------------
// pll_regs.sv  Register block of the PLL control logic
// -----------------------------------------------------------------------------

module pll_regs (
    input  logic        ckr,
    input  logic        rst_n,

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

    typedef struct packed {
        logic        enable;
        logic        preset_start;
        logic        hold;
        logic        monitor_request;
        logic        trim_enable;
        logic [4:0]  n_int;
        logic [15:0] frac;
        logic [6:0]  cb_preset;
        logic [19:0] fbi_preset;
        logic [17:0] g_preset;
        logic [9:0]  alpha;
        logic [15:0] beta;
        logic [10:0] mu;
        logic [10:0] mu_start;
        logic [15:0] mu_cycles;
        logic [2:0]  gear_top;
        logic [15:0] gear_cycles;
        logic [11:0] trim_target;
        logic [9:0]  lock_sum;
        logic [9:0]  loss_sum;
        logic [15:0] monitor_min;
        logic [15:0] monitor_max;
        logic [2:0]  dither_size;
        logic [7:0]  kdco_preset;
    } fields_t;

    localparam fields_t RESET_FIELDS = {
        1'b0,       // enable
        1'b0,       // preset_start
        1'b0,       // hold
        1'b0,       // monitor_request
        1'b1,       // trim_enable
        5'd25,      // n_int
        16'h999A,   // frac
        7'd64,      // cb_preset
        20'd524288, // fbi_preset
        18'd84992,  // g_preset
        10'd32,     // alpha
        16'd320,    // beta
        11'd32,     // mu
        11'd1024,   // mu_start
        16'd192,    // mu_cycles
        3'd7,       // gear_top
        16'd128,    // gear_cycles
        12'd1767,   // trim_target
        10'd160,    // lock_sum
        10'd384,    // loss_sum
        16'd40,     // monitor_min
        16'd200,    // monitor_max
        3'd1,       // dither_size
        8'd24       // kdco_preset
    };

    fields_t fields;
    fields_t fields_next;
    fields_t fields_inverted;

    always_comb begin
        fields_next = fields;

        // Monitor request pending
        // The sequencer takes the request in track alone, so a write of 1
        // is kept until then. A write with enable clear drops it, and a
        // write on the edge that takes an earlier one is kept.
        if (monitor_taken)
            fields_next.monitor_request = 1'b0;
        if (bus_write) begin
            case (bus_address)
                CONTROL: begin
                    fields_next.enable       = bus_write_data[0];
                    fields_next.preset_start = bus_write_data[1];
                    fields_next.hold         = bus_write_data[2];
                    fields_next.trim_enable  = bus_write_data[4];
                    if (!bus_write_data[0])
                        fields_next.monitor_request = 1'b0;
                    else if (bus_write_data[3])
                        fields_next.monitor_request = 1'b1;
                end
                N_INT:       fields_next.n_int             = bus_write_data[4:0];
                FRAC:        fields_next.frac              = bus_write_data;
                CB_PRESET:   fields_next.cb_preset         = bus_write_data[6:0];
                FBI_INT:     fields_next.fbi_preset[19:10] = bus_write_data[9:0];
                FBI_FRAC:    fields_next.fbi_preset[9:0]   = bus_write_data[9:0];
                G_LOW:       fields_next.g_preset[15:0]    = bus_write_data;
                G_HIGH:      fields_next.g_preset[17:16]   = bus_write_data[1:0];
                ALPHA:       fields_next.alpha             = bus_write_data[9:0];
                BETA:        fields_next.beta              = bus_write_data;
                MU:          fields_next.mu                = bus_write_data[10:0];
                MU_START:    fields_next.mu_start          = bus_write_data[10:0];
                MU_CYCLES:   fields_next.mu_cycles         = bus_write_data;
                GEAR_TOP:    fields_next.gear_top          = bus_write_data[2:0];
                GEAR_CYCLES: fields_next.gear_cycles       = bus_write_data;
                TRIM_TARGET: fields_next.trim_target       = bus_write_data[11:0];
                LOCK_SUM:    fields_next.lock_sum          = bus_write_data[9:0];
                LOSS_SUM:    fields_next.loss_sum          = bus_write_data[9:0];
                MONITOR_MIN: fields_next.monitor_min       = bus_write_data;
                MONITOR_MAX: fields_next.monitor_max       = bus_write_data;
                DITHER:      fields_next.dither_size       = bus_write_data[2:0];
                KDCO_PRESET: fields_next.kdco_preset       = bus_write_data[7:0];
                default: ;
            endcase
        end
    end

    // Inverted storage
    // The kit's only resettable flop has an inverted output alone, so the
    // fields are held inverted and the ports and the read data take that
    // output with no inverter in between.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            fields_inverted <= ~RESET_FIELDS;
        else
            fields_inverted <= ~fields_next;
    end

    assign fields = ~fields_inverted;

    assign enable          = fields.enable;
    assign preset_start    = fields.preset_start;
    assign hold            = fields.hold;
    assign monitor_request = fields.monitor_request;
    assign trim_enable     = fields.trim_enable;
    assign n_int           = fields.n_int;
    assign frac            = fields.frac;
    assign cb_preset       = fields.cb_preset;
    assign fbi_preset      = fields.fbi_preset;
    assign g_preset        = fields.g_preset;
    assign alpha           = fields.alpha;
    assign beta            = fields.beta;
    assign mu              = fields.mu;
    assign mu_start        = fields.mu_start;
    assign mu_cycles       = fields.mu_cycles;
    assign gear_top        = fields.gear_top;
    assign gear_cycles     = fields.gear_cycles;
    assign trim_target     = fields.trim_target;
    assign lock_sum        = fields.lock_sum;
    assign loss_sum        = fields.loss_sum;
    assign monitor_min     = fields.monitor_min;
    assign monitor_max     = fields.monitor_max;
    assign dither_size     = fields.dither_size;
    assign kdco_preset     = fields.kdco_preset;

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

    always_comb begin
        case (bus_address)
            CONTROL:      bus_read_data = {11'd0, trim_enable, 1'b0, hold, preset_start, enable};
            N_INT:        bus_read_data = {11'd0, n_int};
            FRAC:         bus_read_data = frac;
            CB_PRESET:    bus_read_data = {9'd0, cb_preset};
            FBI_INT:      bus_read_data = {6'd0, fbi_preset[19:10]};
            FBI_FRAC:     bus_read_data = {6'd0, fbi_preset[9:0]};
            G_LOW:        bus_read_data = g_preset[15:0];
            G_HIGH:       bus_read_data = {14'd0, g_preset[17:16]};
            ALPHA:        bus_read_data = {6'd0, alpha};
            BETA:         bus_read_data = beta;
            MU:           bus_read_data = {5'd0, mu};
            MU_START:     bus_read_data = {5'd0, mu_start};
            MU_CYCLES:    bus_read_data = mu_cycles;
            GEAR_TOP:     bus_read_data = {13'd0, gear_top};
            GEAR_CYCLES:  bus_read_data = gear_cycles;
            TRIM_TARGET:  bus_read_data = {4'd0, trim_target};
            LOCK_SUM:     bus_read_data = {6'd0, lock_sum};
            LOSS_SUM:     bus_read_data = {6'd0, loss_sum};
            MONITOR_MIN:  bus_read_data = monitor_min;
            MONITOR_MAX:  bus_read_data = monitor_max;
            DITHER:       bus_read_data = {13'd0, dither_size};
            KDCO_PRESET:  bus_read_data = {8'd0, kdco_preset};
            STATUS:       bus_read_data = {fail_cause, 1'b0, monitor_request, lock_lost, g_limit,
                                           monitor_fail, monitor_done && !monitor_request, cal_fail,
                                           lock, state};
            MONITOR_STEP: bus_read_data = monitor_step;
            KDCO_COUNT:   bus_read_data = kdco_count;
            G_NOW_LOW:    bus_read_data = g[15:0];
            G_NOW_HIGH:   bus_read_data = {14'd0, g[17:16]};
            ALPHA_NOW:    bus_read_data = {6'd0, alpha_now};
            BETA_NOW:     bus_read_data = beta_now;
            CB_NOW:       bus_read_data = {9'd0, cb};
            FB_NOW:       bus_read_data = {6'd0, fb};
            RHO_SUM:      bus_read_data = {{3{rho_sum[12]}}, rho_sum};
            default:      bus_read_data = '0;
        endcase
    end

endmodule
