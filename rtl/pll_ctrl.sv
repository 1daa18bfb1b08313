// -----------------------------------------------------------------------------
// pll_ctrl.sv  Control logic of the fractional-N PLL
// -----------------------------------------------------------------------------

module pll_ctrl (
    input  logic        ckr,
    input  logic        rst,
    input  logic        bb,
    input  logic        div,

    // Register bus on ckr
    input  logic        bus_write,
    input  logic [5:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic        bus_error,

    // Codes
    output logic [6:0]  cb,
    output logic [9:0]  fb,
    output logic [3:0]  p,
    output logic [9:0]  d,

    // Observation
    output logic [3:0]  state,
    output logic [15:0] a,
    output logic        carry,
    output logic [17:0] g,
    output logic [23:0] fbi,
    output logic [2:0]  gear,
    output logic        lock,
    output logic        cal_fail,
    output logic [9:0]  alpha_now,
    output logic [15:0] beta_now,
    output logic [10:0] mu_now,
    output logic [15:0] monitor_step,
    output logic signed [12:0] rho_sum
);

    // Fields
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
    logic [9:0]  alpha_field;
    logic [15:0] beta_field;
    logic [10:0] mu_field;
    logic [10:0] mu_start;
    logic [15:0] mu_cycles;
    logic [2:0]  gear_top;
    logic [15:0] gear_cycles;
    logic [11:0] trim_target;
    logic [2:0]  dither_size;
    logic [7:0]  kdco_preset;
    logic [9:0]  lock_sum;
    logic [9:0]  loss_sum;
    logic [15:0] monitor_min;
    logic [15:0] monitor_max;

    // Internal
    logic        bb_held;
    logic        bb_late;
    logic [15:0] a_late;
    logic [13:0] div_count;
    logic        force_code;
    logic [9:0]  forced;
    logic        dsm_run;
    logic [1:0]  modulus_select;
    logic        filter_run;
    logic        filter_load;
    logic [23:0] filter_load_value;
    logic        lms_run;
    logic        lms_load;
    logic        lms_track;
    logic        lms_coarse;
    logic        lms_acquire;
    logic        near_integer;
    logic        training;
    logic        hold_accumulator;
    logic        shift;
    logic        shift_late;
    logic        shift_live_late;
    logic        headroom;
    logic        g_limit;
    logic        lock_run;
    logic        lock_lost;
    logic        window_bad;
    logic        slipped;
    logic        trim_run;
    logic        trim_load;
    logic [9:0]  alpha_value;
    logic [15:0] beta_value;
    logic [3:0]  fail_cause;
    logic        monitor_done;
    logic        monitor_taken;
    logic        monitor_fail;
    logic [15:0] kdco_count;
    logic [15:0] kdco_used;
    logic [3:0]  dither;

    // Decision capture
    // The retimer launches bb on the rising edge of ckr, so it is taken on the
    // falling edge to leave half a cycle of margin against skew either way.
    // Only the filter's update takes that capture, on half a cycle, so the
    // proportional path keeps its delay. Every other block takes the
    // rising-edge copy, one edge later, and has a full cycle.
    always_ff @(negedge ckr or posedge rst) begin
        if (rst)
            bb_held <= 1'b0;
        else
            bb_held <= bb;
    end

    always_ff @(posedge ckr or posedge rst) begin
        if (rst)
            bb_late <= 1'b0;
        else
            bb_late <= bb_held;
    end

    pll_regs regs (
        .ckr             (ckr),
        .rst             (rst),
        .bus_write       (bus_write),
        .bus_address     (bus_address),
        .bus_write_data  (bus_write_data),
        .bus_read_data   (bus_read_data),
        .bus_error       (bus_error),
        .enable          (enable),
        .preset_start    (preset_start),
        .hold            (hold),
        .monitor_request (monitor_request),
        .trim_enable     (trim_enable),
        .n_int           (n_int),
        .frac            (frac),
        .cb_preset       (cb_preset),
        .fbi_preset      (fbi_preset),
        .g_preset        (g_preset),
        .alpha           (alpha_field),
        .beta            (beta_field),
        .mu              (mu_field),
        .mu_start        (mu_start),
        .mu_cycles       (mu_cycles),
        .gear_top        (gear_top),
        .gear_cycles     (gear_cycles),
        .trim_target     (trim_target),
        .dither_size     (dither_size),
        .kdco_preset     (kdco_preset),
        .lock_sum        (lock_sum),
        .loss_sum        (loss_sum),
        .monitor_min     (monitor_min),
        .monitor_max     (monitor_max),
        .state           (state),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .monitor_done    (monitor_done),
        .monitor_taken   (monitor_taken),
        .monitor_fail    (monitor_fail),
        .g_limit         (g_limit),
        .lock_lost       (lock_lost),
        .fail_cause      (fail_cause),
        .monitor_step    (monitor_step),
        .kdco_count      (kdco_count),
        .rho_sum         (rho_sum),
        .g               (g),
        .alpha_now       (alpha_now),
        .beta_now        (beta_now),
        .cb              (cb),
        .fb              (fb)
    );

    pll_div_counter counter (
        .div   (div),
        .ckr   (ckr),
        .rst   (rst),
        .count (div_count)
    );

    pll_sequencer sequencer (
        .ckr               (ckr),
        .rst               (rst),
        .enable            (enable),
        .preset_start      (preset_start),
        .hold              (hold),
        .monitor_request   (monitor_request),
        .trim_enable       (trim_enable),
        .n_int             (n_int),
        .frac              (frac),
        .cb_preset         (cb_preset),
        .fbi_preset        (fbi_preset),
        .alpha_field       (alpha_field),
        .beta_field        (beta_field),
        .mu_field          (mu_field),
        .mu_start          (mu_start),
        .mu_cycles         (mu_cycles),
        .gear_top          (gear_top),
        .gear_cycles       (gear_cycles),
        .monitor_min       (monitor_min),
        .monitor_max       (monitor_max),
        .bb                (bb_late),
        .div_count         (div_count),
        .fine_integral     (fbi[23:14]),
        .alpha_now         (alpha_now),
        .g                 (g),
        .g_limit           (g_limit),
        .window_bad        (window_bad),
        .slipped           (slipped),
        .lock              (lock),
        .state             (state),
        .cb                (cb),
        .force_code        (force_code),
        .forced            (forced),
        .dsm_run           (dsm_run),
        .modulus_select    (modulus_select),
        .filter_run        (filter_run),
        .filter_load       (filter_load),
        .filter_load_value (filter_load_value),
        .gear              (gear),
        .lms_run           (lms_run),
        .lms_load          (lms_load),
        .lms_track         (lms_track),
        .lms_coarse        (lms_coarse),
        .lms_acquire       (lms_acquire),
        .mu_now            (mu_now),
        .lock_run          (lock_run),
        .trim_run          (trim_run),
        .trim_load         (trim_load),
        .alpha_value       (alpha_value),
        .beta_value        (beta_value),
        .cal_fail          (cal_fail),
        .fail_cause        (fail_cause),
        .monitor_taken     (monitor_taken),
        .monitor_step      (monitor_step),
        .monitor_done      (monitor_done),
        .monitor_fail      (monitor_fail),
        .kdco_count        (kdco_count)
    );

    // Near an integer the accumulator's period exceeds 1024 cycles, so the
    // LMS trains on the modulator's shift alone and then holds g.
    assign near_integer = frac < 16'd64 || frac > 16'd65472;

    pll_dsm dsm (
        .ckr             (ckr),
        .rst             (rst),
        .run             (dsm_run),
        .modulus_select  (modulus_select),
        .n_int           (n_int),
        .frac            (frac),
        .hold            (hold_accumulator),
        .shift_enable    (training),
        .headroom        (headroom),
        .a               (a),
        .a_late          (a_late),
        .p               (p),
        .carry           (carry),
        .shift           (shift),
        .shift_late      (shift_late),
        .shift_live_late (shift_live_late)
    );

    pll_dtc_code dtc_code (
        .ckr         (ckr),
        .rst         (rst),
        .a           (a),
        .shift       (shift),
        .g           (g),
        .dither      (dither),
        .dither_size (dither_size),
        .d           (d),
        .headroom    (headroom)
    );

    pll_filter filter (
        .ckr        (ckr),
        .rst        (rst),
        .run        (filter_run),
        .load       (filter_load),
        .load_value (filter_load_value),
        .force_code (force_code),
        .forced     (forced),
        .bb         (bb_held),
        .alpha      (alpha_now),
        .beta       (beta_now),
        .gear       (gear),
        .fb         (fb),
        .fbi        (fbi)
    );

    pll_lms lms (
        .ckr             (ckr),
        .rst             (rst),
        .run             (lms_run),
        .load            (lms_load),
        .track           (lms_track),
        .coarse          (lms_coarse),
        .acquire         (lms_acquire),
        .near_integer    (near_integer),
        .frac            (frac),
        .bb              (bb_late),
        .a_late          (a_late),
        .shift_late      (shift_late),
        .shift_live_late (shift_live_late),
        .mu              (mu_now),
        .g_preset        (g_preset),
        .g               (g),
        .g_limit         (g_limit),
        .training        (training),
        .hold            (hold_accumulator)
    );

    pll_lock lock_detector (
        .ckr         (ckr),
        .rst         (rst),
        .run         (lock_run),
        .count_slips (lock_run),
        .bb          (bb_late),
        .fbi_quarter (fbi[23:12]),
        .div_count   (div_count[10:0]),
        .lock_sum    (lock_sum),
        .loss_sum    (loss_sum),
        .lock        (lock),
        .lock_lost   (lock_lost),
        .window_bad  (window_bad),
        .slipped     (slipped)
    );

    // A preset start skips the gain counts, so the field stands in for them.
    assign kdco_used = (kdco_count != '0) ? kdco_count : {8'd0, kdco_preset};

    pll_trim trim (
        .ckr         (ckr),
        .rst         (rst),
        .load        (trim_load),
        .alpha_load  (alpha_value),
        .beta_load   (beta_value),
        .run         (trim_run),
        .bb          (bb_late),
        .target      (trim_target),
        .dither_size (dither_size),
        .kdco        (kdco_used),
        .g_codes     (g[17:8]),
        .dither      (dither),
        .alpha       (alpha_now),
        .beta        (beta_now),
        .rho_sum     (rho_sum)
    );

endmodule
