// ==============================================================================
// rules.svh    controller rules of model/rules.py and model/trim_search.py
// ==============================================================================

localparam real FREF        = 62.5e6;
localparam int  CYCLES      = 1024;
localparam real MARGIN      = 0.02;
localparam int  K_ICP       = 7978;
localparam int  RESET_CODE  = 8;

// ------------------------------------------------------------------------------
// Counts and pump code
// ------------------------------------------------------------------------------

function automatic int rule_count(input real frequency, input int n);
    return $rtoi($floor(frequency / n * CYCLES / FREF));
endfunction

function automatic int rule_clamp(input int code);
    return (code < 1) ? 1 : ((code > 31) ? 31 : code);
endfunction

function automatic int icp_from_gain(input int delta);
    return rule_clamp((2 * K_ICP + delta) / (2 * delta));
endfunction

function automatic int icp_for_ratio_step(input int icp, input int n_old, input int n_new);
    return rule_clamp((2 * icp * n_new + n_old) / (2 * n_old));
endfunction

// ------------------------------------------------------------------------------
// Band choice on the model's frequencies
// ------------------------------------------------------------------------------

function automatic real band_frequency(input int band, input int level, input int trim);
    real v;
    v = (level == 0) ? 0.95 : ((level == 2) ? 1.20 : 1.075);
    return model.frequency(v, band, trim);
endfunction

function automatic bit band_accepted(input int band, input int n, input int trim);
    real low;
    real high;
    real target;
    bit  holds;
    low    = band_frequency(band, 0, trim);
    high   = band_frequency(band, 2, trim);
    target = n * FREF;
    holds = low * (1 + MARGIN) <= target && target <= high * (1 - MARGIN);
    if (n + 2 <= 16) begin
        holds = holds && low * (1 + MARGIN) <= (n + 2) * FREF && (n + 2) * FREF <= high * (1 - MARGIN);
    end
    return holds;
endfunction

// chosen band, or the nearest with cal_fail
function automatic int choose_band(input int n, input int trim);
    bit  cal_fail;
    int  best;
    real best_distance;
    real best_outside;
    real target;
    real low;
    real middle;
    real high;
    real outside;
    target   = n * FREF;
    best     = -1;
    cal_fail = 1'b1;
    for (int band = 0; band < 8; band++) begin
        if (band_accepted(band, n, trim)) begin
            middle = band_frequency(band, 1, trim);
            if (best < 0 || (middle > target ? middle - target : target - middle) < best_distance) begin
                best          = band;
                best_distance = middle > target ? middle - target : target - middle;
                cal_fail      = 1'b0;
            end
        end
    end
    if (!cal_fail) begin
        return best;
    end
    for (int band = 0; band < 8; band++) begin
        low     = band_frequency(band, 0, trim);
        middle  = band_frequency(band, 1, trim);
        high    = band_frequency(band, 2, trim);
        outside = (low - target > target - high) ? low - target : target - high;
        outside = (outside > 0.0) ? outside : 0.0;
        if (best < 0 || outside < best_outside
                || (outside == best_outside
                    && (middle > target ? middle - target : target - middle) < best_distance)) begin
            best          = band;
            best_outside  = outside;
            best_distance = middle > target ? middle - target : target - middle;
        end
    end
    return best;
endfunction

function automatic bit no_band(input int n, input int trim);
    for (int band = 0; band < 8; band++) begin
        if (band_accepted(band, n, trim)) begin
            return 1'b0;
        end
    end
    return 1'b1;
endfunction

function automatic int gain_count(input int band, input int n, input int trim);
    return rule_count(band_frequency(band, 2, trim), n) - rule_count(band_frequency(band, 0, trim), n);
endfunction

// band held on a ratio write, from counts taken at n_old
function automatic bit hold_band(input int low, input int high, input int n_old, input int n_new);
    real scaled_low;
    real scaled_high;
    if (!(0 < low && low < high)) begin
        return 1'b0;
    end
    scaled_low  = low * n_old / real'(n_new);
    scaled_high = high * n_old / real'(n_new);
    return scaled_low * (1 + MARGIN) <= CYCLES && CYCLES <= scaled_high * (1 - MARGIN);
endfunction

// ------------------------------------------------------------------------------
// Trim search: crossing per swap state and their rounded mean
// ------------------------------------------------------------------------------

function automatic int crossing(input bit swap_state);
    bit past[16];
    for (int code = 0; code < 16; code++) begin
        past[code] = model.above(code, swap_state);
    end
    for (int code = 1; code < 16; code++) begin
        if (past[code] && !past[code - 1]) begin
            return code;
        end
    end
    return -1;
endfunction

function automatic bit trim_fail_expected();
    return crossing(1'b0) < 0 || crossing(1'b1) < 0;
endfunction

function automatic int trim_expected();
    return trim_fail_expected() ? RESET_CODE : (crossing(1'b0) + crossing(1'b1) + 1) / 2;
endfunction
