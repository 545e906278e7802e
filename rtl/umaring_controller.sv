// ==============================================================================
// umaring_controller.sv    umaring controller, clocked by ref
// ==============================================================================

module umaring_controller (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        fb,
    input  logic        duty,

    // register port
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    // analog controls
    output logic        bias_enable,
    output logic        preset,
    output logic [1:0]  level,
    output logic        pump_enable,
    output logic [4:0]  icp,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  ndiv,
    output logic        detector_enable,
    output logic        swap,

    // status
    output logic        locked,
    output logic        cal_fail,
    output logic        trim_fail
);

    localparam int WIDTH = 14;

    logic             ref_reset_n;
    logic [WIDTH-1:0] fb_count;
    logic             decision;

    logic             enable;
    logic             fallback;
    logic             manual;
    logic             ratio_pending;
    logic [3:0]       pending_m;
    logic             ratio_taken;
    logic [2:0]       manual_band;
    logic [3:0]       manual_trim;
    logic [4:0]       manual_icp;

    logic             band_start;
    logic             band_done;
    logic [2:0]       search_band;
    logic             band_count_start;
    logic             band_count_long;
    logic             long_count;

    logic             check_start;
    logic [2:0]       check_from;
    logic             check_busy;
    logic             check_done;
    logic             check_accepted;
    logic             check_gain_valid;
    logic [2:0]       check_band;
    logic [1:0]       check_level;
    logic [WIDTH-1:0] check_low;
    logic [WIDTH-1:0] check_high;
    logic [4:0]       check_icp;
    logic             check_count_start;
    logic             check_divide_start;
    logic [15:0]      check_numerator;
    logic [15:0]      check_denominator;

    logic             trim_start;
    logic             trim_done;
    logic [3:0]       search_trim;
    logic             search_swap;
    logic [3:0]       trim_result;
    logic             trim_result_fail;

    logic             step_start;
    logic [3:0]       step_m;
    logic [3:0]       check_m;
    logic             step_done;
    logic             step_hold;
    logic [4:0]       step_icp;
    logic             step_divide_start;
    logic [15:0]      step_numerator;
    logic [15:0]      step_denominator;

    logic             lock_restart;
    logic             lock_found;
    logic             lock_lost;

    logic             count_done;
    logic [WIDTH-1:0] window_count;
    logic             divide_done;
    logic [15:0]      quotient;

    logic [2:0]       state;
    logic [3:0]       ratio_m;
    logic [4:0]       icp_code;
    logic [WIDTH-1:0] gain;

    // resets and crossings
    reset_sync ref_reset (
        .clk      (ref_clk),
        .reset_n  (reset_n),
        .synced_n (ref_reset_n)
    );

    fb_counter #(.WIDTH(WIDTH)) fb_edges (
        .fb          (fb),
        .reset_n     (reset_n),
        .ref_clk     (ref_clk),
        .ref_reset_n (ref_reset_n),
        .count       (fb_count)
    );

    synchronizer #(.WIDTH(1)) duty_sync (
        .clk     (ref_clk),
        .reset_n (ref_reset_n),
        .in      (duty),
        .out     (decision)
    );

    // registers
    registers #(.WIDTH(WIDTH)) register_file (
        .clk           (ref_clk),
        .reset_n       (ref_reset_n),
        .write         (reg_write),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .read_data     (reg_read_data),
        .enable        (enable),
        .fallback      (fallback),
        .manual        (manual),
        .ratio_pending (ratio_pending),
        .pending_m     (pending_m),
        .ratio_taken   (ratio_taken),
        .manual_band   (manual_band),
        .manual_trim   (manual_trim),
        .manual_icp    (manual_icp),
        .ratio_m       (ratio_m),
        .band          (band),
        .trim          (trim),
        .icp           (icp_code),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .trim_fail     (trim_fail),
        .state         (state),
        .gain          (gain)
    );

    // shared counter and divider, never wanted by two users at once
    assign long_count = check_busy | band_count_long;

    frequency_counter #(.WIDTH(WIDTH)) counter (
        .clk      (ref_clk),
        .reset_n  (ref_reset_n),
        .start    (band_count_start | check_count_start),
        .settle   (long_count ? 7'd96 : 7'd16),
        .window   (long_count ? 11'd1024 : 11'd64),
        .fb_count (fb_count),
        .done     (count_done),
        .count    (window_count)
    );

    divider #(.WIDTH(16)) pump_divider (
        .clk         (ref_clk),
        .reset_n     (ref_reset_n),
        .start       (check_divide_start | step_divide_start),
        .numerator   (check_busy ? check_numerator : step_numerator),
        .denominator (check_busy ? check_denominator : step_denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // calibration
    band_search #(.WIDTH(WIDTH)) band_finder (
        .clk         (ref_clk),
        .reset_n     (ref_reset_n),
        .start       (band_start),
        .band        (search_band),
        .done        (band_done),
        .count_start (band_count_start),
        .count_long  (band_count_long),
        .count_done  (count_done & ~check_busy),
        .count       (window_count)
    );

    gain_check #(.WIDTH(WIDTH)) gain_checker (
        .clk          (ref_clk),
        .reset_n      (ref_reset_n),
        .start        (check_start),
        .start_band   (check_from),
        .ratio_m      (ratio_m),
        .busy         (check_busy),
        .band         (check_band),
        .level        (check_level),
        .done         (check_done),
        .accepted     (check_accepted),
        .gain_valid   (check_gain_valid),
        .low_count    (check_low),
        .high_count   (check_high),
        .icp          (check_icp),
        .count_start  (check_count_start),
        .count_done   (count_done & check_busy),
        .count        (window_count),
        .divide_start (check_divide_start),
        .numerator    (check_numerator),
        .denominator  (check_denominator),
        .divide_done  (divide_done & check_busy),
        .quotient     (quotient)
    );

    trim_search trim_finder (
        .clk       (ref_clk),
        .reset_n   (ref_reset_n),
        .start     (trim_start),
        .decision  (decision),
        .code      (search_trim),
        .swap      (search_swap),
        .done      (trim_done),
        .result    (trim_result),
        .trim_fail (trim_result_fail)
    );

    ratio_step #(.WIDTH(WIDTH)) ratio_stepper (
        .clk          (ref_clk),
        .reset_n      (ref_reset_n),
        .start        (step_start),
        .low_count    (check_low),
        .high_count   (check_high),
        .check_m      (check_m),
        .old_m        (ratio_m),
        .new_m        (step_m),
        .icp          (icp_code),
        .done         (step_done),
        .hold         (step_hold),
        .scaled_icp   (step_icp),
        .divide_start (step_divide_start),
        .numerator    (step_numerator),
        .denominator  (step_denominator),
        .divide_done  (divide_done & ~check_busy),
        .quotient     (quotient)
    );

    lock_detector #(.WIDTH(WIDTH)) lock_watch (
        .clk      (ref_clk),
        .reset_n  (ref_reset_n),
        .restart  (lock_restart),
        .fb_count (fb_count),
        .locked   (lock_found),
        .lost     (lock_lost)
    );

    // sequence
    sequencer #(.WIDTH(WIDTH)) control (
        .clk              (ref_clk),
        .reset_n          (ref_reset_n),
        .enable           (enable),
        .fallback         (fallback),
        .manual           (manual),
        .ratio_pending    (ratio_pending),
        .pending_m        (pending_m),
        .ratio_taken      (ratio_taken),
        .manual_band      (manual_band),
        .manual_trim      (manual_trim),
        .manual_icp       (manual_icp),
        .band_start       (band_start),
        .band_done        (band_done),
        .search_band      (search_band),
        .check_start      (check_start),
        .check_from       (check_from),
        .check_done       (check_done),
        .check_accepted   (check_accepted),
        .check_gain_valid (check_gain_valid),
        .check_band       (check_band),
        .check_level      (check_level),
        .check_low        (check_low),
        .check_high       (check_high),
        .check_icp        (check_icp),
        .trim_start       (trim_start),
        .trim_done        (trim_done),
        .search_trim      (search_trim),
        .search_swap      (search_swap),
        .trim_result      (trim_result),
        .trim_result_fail (trim_result_fail),
        .step_start       (step_start),
        .step_m           (step_m),
        .check_m          (check_m),
        .step_done        (step_done),
        .step_hold        (step_hold),
        .step_icp         (step_icp),
        .lock_restart     (lock_restart),
        .lock_found       (lock_found),
        .lock_lost        (lock_lost),
        .state            (state),
        .ratio_m          (ratio_m),
        .band             (band),
        .trim             (trim),
        .icp              (icp_code),
        .level            (level),
        .bias_enable      (bias_enable),
        .preset           (preset),
        .pump_enable      (pump_enable),
        .detector_enable  (detector_enable),
        .swap             (swap),
        .locked           (locked),
        .cal_fail         (cal_fail),
        .trim_fail        (trim_fail),
        .gain             (gain)
    );

    // The counter reloads on ref's rising edge, so ndiv and icp change half a
    // cycle away from it
    always_ff @(negedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ndiv <= 4'd8;
            icp  <= 5'd12;
        end else begin
            ndiv <= ratio_m;
            icp  <= icp_code;
        end
    end

endmodule
