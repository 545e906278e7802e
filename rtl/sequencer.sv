// ==============================================================================
// sequencer.sv    start-up, calibration and ratio-change sequence
// ==============================================================================

module sequencer #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,

    // registers
    input  logic             enable,
    input  logic             fallback,
    input  logic             manual,
    input  logic             ratio_pending,
    input  logic [3:0]       pending_m,
    output logic             ratio_taken,
    input  logic [2:0]       manual_band,
    input  logic [3:0]       manual_trim,
    input  logic [4:0]       manual_icp,

    // band search
    output logic             band_start,
    input  logic             band_done,
    input  logic [2:0]       search_band,

    // gain check
    output logic             check_start,
    output logic [2:0]       check_from,
    input  logic             check_done,
    input  logic             check_accepted,
    input  logic             check_gain_valid,
    input  logic [2:0]       check_band,
    input  logic [1:0]       check_level,
    input  logic [WIDTH-1:0] check_low,
    input  logic [WIDTH-1:0] check_high,
    input  logic [4:0]       check_icp,

    // trim search
    output logic             trim_start,
    input  logic             trim_done,
    input  logic [3:0]       search_trim,
    input  logic             search_swap,
    input  logic [3:0]       trim_result,
    input  logic             trim_result_fail,

    // ratio step
    output logic             step_start,
    output logic [3:0]       step_m,
    output logic [3:0]       check_m,
    input  logic             step_done,
    input  logic             step_hold,
    input  logic [4:0]       step_icp,

    // lock detector
    output logic             lock_restart,
    input  logic             lock_found,
    input  logic             lock_lost,

    // codes and controls
    output logic [2:0]       state,
    output logic [3:0]       ratio_m,
    output logic [2:0]       band,
    output logic [3:0]       trim,
    output logic [4:0]       icp,
    output logic [1:0]       level,
    output logic             bias_enable,
    output logic             preset,
    output logic             pump_enable,
    output logic             detector_enable,
    output logic             swap,
    output logic             locked,
    output logic             cal_fail,
    output logic             trim_fail,
    output logic [WIDTH-1:0] gain
);

    typedef enum logic [2:0] {
        OFF      = 3'd0,
        BIAS     = 3'd1,
        BAND     = 3'd2,
        CHECK    = 3'd3,
        ACQUIRE  = 3'd4,
        TRIM     = 3'd5,
        LOCKED   = 3'd6,
        CAL_FAIL = 3'd7
    } state_t;

    localparam logic [3:0]  RESET_TRIM   = 4'd8;
    localparam logic [4:0]  RESET_ICP    = 5'd12;
    localparam logic [3:0]  RESET_M      = 4'd8;
    localparam logic [11:0] BIAS_CYCLES  = 12'd256;
    localparam logic [11:0] LOCK_TIMEOUT = 12'd2048;

    state_t      current;
    logic [11:0] timer;
    logic        run_fallback;
    logic        run_manual;
    logic        trimmed;
    logic        stepping;
    logic        restart_pulse;
    logic [2:0]  calibrated_band;
    logic [3:0]  calibrated_trim;
    logic [4:0]  calibrated_icp;

    assign state = current;

    // The gain check keeps the level counts of the band in force until its next run
    assign gain = (check_high > check_low) ? check_high - check_low : '0;

    // codes in force
    always_comb begin
        band = calibrated_band;
        if (run_manual) begin
            band = manual_band;
        end else if (current == BAND) begin
            band = search_band;
        end else if (current == CHECK) begin
            band = check_band;
        end

        trim = calibrated_trim;
        if (run_manual) begin
            trim = manual_trim;
        end else if (run_fallback) begin
            trim = RESET_TRIM;
        end else if (current == TRIM) begin
            trim = search_trim;
        end

        icp = run_manual ? manual_icp : calibrated_icp;
    end

    assign level           = (current == CHECK) ? check_level : 2'd1;
    assign bias_enable     = current != OFF;
    assign preset          = current == OFF || current == BIAS || current == BAND || current == CHECK;
    assign pump_enable     = current == ACQUIRE || current == TRIM || current == LOCKED || current == CAL_FAIL;
    assign detector_enable = current == TRIM;
    assign swap            = current == TRIM && search_swap;
    assign locked          = current == LOCKED && !stepping;

    // The detector is held outside ACQUIRE and LOCKED, and its lock flag is
    // ignored in the cycle of a restart, because it still shows the old window
    assign lock_restart = restart_pulse || !(current == ACQUIRE || current == LOCKED);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            current         <= OFF;
            timer           <= '0;
            run_fallback    <= 1'b0;
            run_manual      <= 1'b0;
            trimmed         <= 1'b0;
            stepping        <= 1'b0;
            ratio_m         <= RESET_M;
            step_m          <= RESET_M;
            check_m         <= RESET_M;
            calibrated_band <= '0;
            calibrated_trim <= RESET_TRIM;
            calibrated_icp  <= RESET_ICP;
            cal_fail        <= 1'b0;
            trim_fail       <= 1'b0;
            check_from      <= '0;
            ratio_taken     <= 1'b0;
            band_start      <= 1'b0;
            check_start     <= 1'b0;
            trim_start      <= 1'b0;
            step_start      <= 1'b0;
            restart_pulse   <= 1'b1;
        end else begin
            ratio_taken  <= 1'b0;
            band_start   <= 1'b0;
            check_start  <= 1'b0;
            trim_start   <= 1'b0;
            step_start   <= 1'b0;
            restart_pulse <= 1'b0;

            if (!enable) begin
                current         <= OFF;
                timer           <= '0;
                trimmed         <= 1'b0;
                stepping        <= 1'b0;
                cal_fail        <= 1'b0;
                trim_fail       <= 1'b0;
                calibrated_trim <= RESET_TRIM;
                run_fallback    <= fallback;
                run_manual      <= manual;
                restart_pulse   <= 1'b1;
            end else begin
                case (current)

                    OFF: begin
                        current      <= BIAS;
                        timer        <= '0;
                        run_fallback <= fallback;
                        run_manual   <= manual;
                    end

                    // preset is already high, so C1 charges to level 1
                    BIAS:
                        if (timer == BIAS_CYCLES - 12'd1) begin
                            timer <= '0;
                            if (run_manual) begin
                                current      <= ACQUIRE;
                                restart_pulse <= 1'b1;
                                if (ratio_pending) begin
                                    ratio_m     <= pending_m;
                                    ratio_taken <= 1'b1;
                                end
                            end else begin
                                current    <= BAND;
                                band_start <= 1'b1;
                                if (ratio_pending) begin
                                    ratio_m     <= pending_m;
                                    ratio_taken <= 1'b1;
                                end
                            end
                        end else begin
                            timer <= timer + 12'd1;
                        end

                    BAND:
                        if (band_done) begin
                            current     <= CHECK;
                            check_from  <= search_band;
                            check_start <= 1'b1;
                        end

                    // Acceptance and icp come from counts at the trim code in
                    // force. The walk has tried every band that could accept a
                    // trimmed code, so a refusal there returns to the reset code
                    // and counts again from the band kept.
                    CHECK:
                        if (check_done) begin
                            calibrated_band <= check_band;
                            check_m         <= ratio_m;
                            if (check_gain_valid) begin
                                calibrated_icp <= check_icp;
                            end
                            timer <= '0;
                            if (check_accepted) begin
                                cal_fail     <= 1'b0;
                                current      <= ACQUIRE;
                                restart_pulse <= 1'b1;
                            end else if (calibrated_trim != RESET_TRIM) begin
                                calibrated_trim <= RESET_TRIM;
                                trim_fail       <= 1'b1;
                                check_from      <= check_band;
                                check_start     <= 1'b1;
                            end else begin
                                cal_fail <= 1'b1;
                                current  <= CAL_FAIL;
                            end
                        end

                    ACQUIRE:
                        if (run_manual && ratio_pending) begin
                            ratio_m      <= pending_m;
                            ratio_taken  <= 1'b1;
                            timer        <= '0;
                            restart_pulse <= 1'b1;
                        end else if (lock_found && !restart_pulse) begin
                            timer <= '0;
                            if (!run_manual && !run_fallback && !trimmed) begin
                                current    <= TRIM;
                                trim_start <= 1'b1;
                            end else begin
                                current <= LOCKED;
                            end
                        end else if (!run_manual && timer == LOCK_TIMEOUT - 12'd1) begin
                            timer      <= '0;
                            current    <= BAND;
                            band_start <= 1'b1;
                            if (ratio_pending) begin
                                ratio_m     <= pending_m;
                                ratio_taken <= 1'b1;
                            end
                        end else begin
                            timer <= timer + 12'd1;
                        end

                    // CHECK runs again after TRIM
                    TRIM:
                        if (trim_done) begin
                            calibrated_trim <= trim_result;
                            trim_fail       <= trim_result_fail;
                            trimmed         <= 1'b1;
                            current         <= CHECK;
                            check_from      <= calibrated_band;
                            check_start     <= 1'b1;
                        end

                    LOCKED:
                        if (stepping) begin
                            if (step_done) begin
                                stepping <= 1'b0;
                                ratio_m  <= step_m;
                                timer    <= '0;
                                if (step_hold) begin
                                    calibrated_icp <= step_icp;
                                    current        <= ACQUIRE;
                                    restart_pulse  <= 1'b1;
                                end else begin
                                    current    <= BAND;
                                    band_start <= 1'b1;
                                end
                            end
                        end else if (ratio_pending) begin
                            ratio_taken <= 1'b1;
                            if (run_manual) begin
                                ratio_m      <= pending_m;
                                current      <= ACQUIRE;
                                timer        <= '0;
                                restart_pulse <= 1'b1;
                            end else begin
                                step_m     <= pending_m;
                                stepping   <= 1'b1;
                                step_start <= 1'b1;
                            end
                        end else if (lock_lost) begin
                            timer <= '0;
                            if (run_manual) begin
                                current      <= ACQUIRE;
                                restart_pulse <= 1'b1;
                            end else begin
                                current    <= BAND;
                                band_start <= 1'b1;
                            end
                        end

                    CAL_FAIL:
                        if (ratio_pending) begin
                            ratio_m     <= pending_m;
                            ratio_taken <= 1'b1;
                            cal_fail    <= 1'b0;
                            current     <= BAND;
                            band_start  <= 1'b1;
                        end

                    default: current <= OFF;
                endcase
            end
        end
    end

endmodule
