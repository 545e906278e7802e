// ==============================================================================
// loop_model.sv    behavioural ring, pump, filter and duty detector
// ==============================================================================

`timescale 1ns / 1ps

module loop_model (
    input  logic       ref_clk,
    input  logic       bias_enable,
    input  logic       preset,
    input  logic [1:0] level,
    input  logic       pump_enable,
    input  logic [4:0] icp,
    input  logic [2:0] band,
    input  logic [3:0] trim,
    input  logic [3:0] ndiv,
    input  logic       detector_enable,
    input  logic       swap,
    output logic       fb,
    output logic       duty
);

    // loop constants of the model package
    localparam real FREF        = 62.5e6;    // Hz
    localparam real TREF        = 1.0 / FREF;
    localparam real R_FILTER    = 8.0e3;     // ohm
    localparam real C1          = 85.0e-12;  // F
    localparam real I_UNIT      = 0.625e-6;  // A
    localparam real V_MIN       = 0.90;      // V, control window
    localparam real V_MAX       = 1.25;
    localparam real PRESET_GAIN = 0.25;      // share of the gap closed each cycle
    localparam int  SETTLE      = 20;        // cycles before a detector decision is valid

    // tuning curve f = f0 exp(kappa (v - v0)) / band_step^band, as model/run_behavioural.py
    real f0        = 1.0e9;
    real v0        = 1.075;
    real kappa     = 2.5;
    real band_step = 1.12;
    real speed     = 1.0;       // corner scale of every band
    real trim_step = 0.0125;    // relative frequency per code from the reset code

    // frequency at each trim code against the reset code, linear in trim_step
    // unless a case sets a measured table
    real trim_scale [0:15];

    // detector: null code of the quantity, and offset in codes
    real null_code = 7.3;
    real offset    = 0.0;

    // nonzero runs fb open loop at this frequency
    real fixed_fb  = 0.0;

    real vcap;
    real vctrl;
    real phase;
    real ref_phase;
    real f_fb;
    real error;
    int  quiet;
    logic [3:0] last_trim;
    logic       last_swap;

    function automatic real level_voltage(input logic [1:0] code);
        case (code)
            2'd0:    return 0.95;
            2'd2:    return 1.20;
            default: return 1.075;
        endcase
    endfunction

    function automatic real frequency(input real v, input int band_code, input int trim_code);
        return f0 * $exp(kappa * (v - v0)) / $pow(band_step, band_code) * speed * trim_scale[trim_code];
    endfunction

    // undone decision: true where the quantity lies above balance
    function automatic bit above(input int code, input bit swap_state);
        return (code - null_code + (swap_state ? -offset : offset)) > 0.0;
    endfunction

    function automatic real clamp(input real v);
        return (v < V_MIN) ? V_MIN : ((v > V_MAX) ? V_MAX : v);
    endfunction

    task automatic linear_trim();
        for (int code = 0; code < 16; code++) begin
            trim_scale[code] = 1.0 + trim_step * (code - 8);
        end
    endtask

    initial begin
        linear_trim();
        vcap      = 1.075;
        vctrl     = 1.075;
        phase     = 0.0;
        ref_phase = 0.0;
        f_fb      = 0.0;
        error     = 0.0;
        quiet     = 0;
        last_trim = 4'd8;
        last_swap = 1'b0;
        fb        = 1'b0;
        duty      = 1'b0;
    end

    always @(posedge ref_clk) begin
        int  m;
        real edge_time;

        phase = phase + f_fb * TREF;

        // pump and filter
        if (preset !== 1'b0 || bias_enable !== 1'b1) begin
            vcap      = vcap + PRESET_GAIN * (level_voltage(level) - vcap);
            ref_phase = phase;
            error     = 0.0;
        end else if (pump_enable === 1'b1) begin
            ref_phase = ref_phase + 1.0;
            error     = ref_phase - phase;
            if (error > 1.0) begin
                ref_phase = phase + 1.0;
                error     = 1.0;
            end else if (error < -1.0) begin
                ref_phase = phase - 1.0;
                error     = -1.0;
            end
            vcap = clamp(vcap + icp * I_UNIT * error * TREF / C1);
        end else begin
            ref_phase = phase;
            error     = 0.0;
        end
        vctrl = clamp(vcap + icp * I_UNIT * R_FILTER * error * (pump_enable && !preset));

        // ring and divider
        if (bias_enable !== 1'b1 || (^{band, trim, ndiv, icp}) === 1'bx || ndiv == 4'd0) begin
            f_fb = 0.0;
        end else if (fixed_fb > 0.0) begin
            f_fb = fixed_fb;
        end else begin
            f_fb = frequency(vctrl, band, trim) / (2.0 * ndiv);
        end

        // fb edges over the coming cycle, rising at whole phases
        if (f_fb > 0.0 && f_fb < 1.0e10) begin
            m = $rtoi($floor(2.0 * phase)) + 1;
            edge_time = (m / 2.0 - phase) / f_fb;
            while (edge_time < TREF) begin
                fb <= #(edge_time * 1.0e9) (m % 2 == 0);
                m = m + 1;
                edge_time = (m / 2.0 - phase) / f_fb;
            end
        end

        // clocked detector, valid once code and swap have settled
        if (trim != last_trim || swap != last_swap) begin
            quiet = 0;
        end else if (quiet < SETTLE) begin
            quiet = quiet + 1;
        end
        last_trim = trim;
        last_swap = swap;
        if (detector_enable !== 1'b1) begin
            duty <= 1'b0;
        end else if (quiet >= SETTLE) begin
            duty <= above(trim, swap) ^ swap;
        end
    end

endmodule
