// ==============================================================================
// controller_tb.sv    self-checking bench of the controller around the model
// ==============================================================================

`timescale 1ns / 1ps

module controller_tb;

    `include "rules.svh"

    // Registers that the bench reads inside the controller. A gate-level run
    // includes their flip-flops' outputs from the netlist in their place.
`ifdef GATE_LEVEL
    `include "gate_probes.svh"
`else
    `define CHECK_LOW     dut.check_low
    `define CHECK_HIGH    dut.check_high
    `define RATIO_PENDING dut.ratio_pending
`endif

    localparam real HALF_PERIOD = 8.0;     // ns, ref at 62.5 MHz
    localparam int  CALIBRATION = 40000;   // cycles allowed for a calibration

    localparam logic [2:0] OFF      = 3'd0;
    localparam logic [2:0] BIAS     = 3'd1;
    localparam logic [2:0] BAND     = 3'd2;
    localparam logic [2:0] CHECK    = 3'd3;
    localparam logic [2:0] ACQUIRE  = 3'd4;
    localparam logic [2:0] TRIM     = 3'd5;
    localparam logic [2:0] LOCKED   = 3'd6;
    localparam logic [2:0] CAL_FAIL = 3'd7;

    localparam logic [2:0] CONTROL_REGISTER = 3'd0;
    localparam logic [2:0] RATIO_REGISTER   = 3'd1;
    localparam logic [2:0] BAND_REGISTER    = 3'd2;
    localparam logic [2:0] TRIM_REGISTER    = 3'd3;
    localparam logic [2:0] ICP_REGISTER     = 3'd4;
    localparam logic [2:0] STATUS_REGISTER  = 3'd5;
    localparam logic [2:0] GAIN_REGISTER    = 3'd6;

    logic        ref_clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        fb;
    logic        duty;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = STATUS_REGISTER;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic        bias_enable;
    logic        preset;
    logic [1:0]  level;
    logic        pump_enable;
    logic [4:0]  icp;
    logic [2:0]  band;
    logic [3:0]  trim;
    logic [3:0]  ndiv;
    logic        detector_enable;
    logic        swap;
    logic        locked;
    logic        cal_fail;
    logic        trim_fail;

    int          failures;
    int          cases;
    int          case_failures;
    string       case_name;
    string       misses;

    // ------------------------------------------------------------------------------
    // Controller and model
    // ------------------------------------------------------------------------------

    umaring_controller dut (.*);

    loop_model model (
        .ref_clk         (ref_clk),
        .bias_enable     (bias_enable),
        .preset          (preset),
        .level           (level),
        .pump_enable     (pump_enable),
        .icp             (icp),
        .band            (band),
        .trim            (trim),
        .ndiv            (ndiv),
        .detector_enable (detector_enable),
        .swap            (swap),
        .fb              (fb),
        .duty            (duty)
    );

    always #(HALF_PERIOD) ref_clk = !ref_clk;

    // ------------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------------

    logic [2:0]  state;
    logic [2:0]  previous_state = OFF;
    logic [2:0]  order[$];
    int          band_entries;
    int          detector_cycles;
    int          cycle;
    int          last_band_entry;
    int          last_check_trim;
    int          check_trims[$];
    int          first_acquire_band;
    int          edge_faults;
    int          ndiv_changes;

    // The state is read from the status register, which the bench leaves
    // addressed between accesses, half a nanosecond after each ref edge so
    // that a gate-level read has settled. It lags by one cycle after a write.
    always @(posedge ref_clk) begin
        #0.5;
        if (reg_address == STATUS_REGISTER) begin
            state = 3'(status_state(reg_read_data));
        end
    end

    always @(posedge ref_clk) begin
        cycle = cycle + 1;
        if (state == CHECK) begin
            if (trim != last_check_trim) begin
                check_trims.push_back(trim);
            end
            last_check_trim = trim;
        end
        if (detector_enable) begin
            detector_cycles = detector_cycles + 1;
        end
    end

    always @(state) begin
        if (reset_n && state !== previous_state) begin
            order.push_back(state);
            if (state == BAND) begin
                band_entries    = band_entries + 1;
                last_band_entry = cycle;
            end
            if (state == ACQUIRE && first_acquire_band < 0) begin
                first_acquire_band = band;
            end
        end
        previous_state = state;
    end

    // ndiv and icp move only on the falling edge of ref
    always @(ndiv or icp) begin
        if (reset_n && ref_clk !== 1'b0) begin
            edge_faults = edge_faults + 1;
        end
    end

    always @(ndiv) begin
        ndiv_changes = ndiv_changes + 1;
    end

    // ------------------------------------------------------------------------------
    // Bench tasks
    // ------------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures      = failures + 1;
            case_failures = case_failures + 1;
            $display("MISS %s: %s", case_name, what);
        end
    endtask

    task automatic clear_monitors();
        order.delete();
        band_entries       = 0;
        detector_cycles    = 0;
        last_check_trim    = -1;
        check_trims.delete();
        first_acquire_band = -1;
        ndiv_changes       = 0;
    endtask

    task automatic start_case(input string name);
        case_name     = name;
        case_failures = 0;
        cases         = cases + 1;
        model.f0        = 1.0e9;
        model.kappa     = 2.5;
        model.speed     = 1.0;
        model.null_code = 7.3;
        model.offset    = 0.0;
        model.fixed_fb  = 0.0;
        model.linear_trim();
        #1 reset_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        reset_n = 1'b1;
        repeat (2) @(posedge ref_clk);
        clear_monitors();
    endtask

    task automatic end_case();
        check(edge_faults == 0, $sformatf("%0d changes of ndiv or icp away from the falling edge", edge_faults));
        edge_faults = 0;
        if (case_failures != 0) begin
            misses = {misses, " ", case_name};
        end
        $display("case %-28s %s", case_name, case_failures == 0 ? "pass" : "MISS");
    endtask

    task automatic write_register(input logic [2:0] address, input int data);
        @(negedge ref_clk);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = 16'(data);
        @(negedge ref_clk);
        reg_write      = 1'b0;
        reg_address    = STATUS_REGISTER;
    endtask

    task automatic read_register(input logic [2:0] address, output int data);
        @(negedge ref_clk);
        reg_address = address;
        #1;
        data        = reg_read_data;
        reg_address = STATUS_REGISTER;
    endtask

    task automatic wait_state(input logic [2:0] wanted, input int limit, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            #1;
            if (state == wanted) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    task automatic run(input int count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    function automatic int status_state(input int status);
        return (status >> 3) & 7;
    endfunction

    function automatic bit same_order(input string expected);
        string seen;
        seen = "";
        foreach (order[i]) begin
            seen = {seen, state_name(order[i]), " "};
        end
        if (seen != expected) begin
            $display("     states seen: %s", seen);
        end
        return seen == expected;
    endfunction

    function automatic string state_name(input logic [2:0] code);
        case (code)
            OFF:      return "OFF";
            BIAS:     return "BIAS";
            BAND:     return "BAND";
            CHECK:    return "CHECK";
            ACQUIRE:  return "ACQUIRE";
            TRIM:     return "TRIM";
            LOCKED:   return "LOCKED";
            default:  return "CAL_FAIL";
        endcase
    endfunction

    // fb frequency against fref once locked, from the model
    function automatic bit fb_on_target();
        real relative;
        relative = model.f_fb / FREF - 1.0;
        return relative < 1.0e-3 && relative > -1.0e-3;
    endfunction

    // gain count of the band in force, with one count of window phase at each level
    task automatic check_gain(input int n);
        int gain;
        int expected;
        read_register(GAIN_REGISTER, gain);
        expected = gain_count(band, n, trim);
        check(gain >= expected - 2 && gain <= expected + 2,
              $sformatf("gain count %0d against %0d from the rule", gain, expected));
        if (gain > 0) begin
            check(icp == icp_from_gain(gain), $sformatf("icp %0d against %0d from gain %0d", icp, icp_from_gain(gain), gain));
        end
    endtask

    // a ratio write in LOCKED leaves LOCKED once its step is worked out
    task automatic wait_relock(input int limit, output bit reached);
        wait_state(ACQUIRE, 64, reached);
        if (!reached && state != BAND) begin
            wait_state(BAND, 64, reached);
        end
        wait_state(LOCKED, limit, reached);
    endtask

    task automatic calibrate(input int n, input bit fallback, output bit reached);
        write_register(RATIO_REGISTER, n);
        write_register(CONTROL_REGISTER, fallback ? 3 : 1);
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached, $sformatf("no lock at N = %0d", n));
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    // whole calibration with the trim search, against the rules
    task automatic case_calibration(input string name, input int n, input real null_code);
        bit reached;
        bit expected_fail;
        bit cal;
        int expected_trim;
        int expected_band;
        start_case(name);
        model.null_code = null_code;
        model.offset    = 0.9;
        expected_band = choose_band(n, RESET_CODE);
        cal           = no_band(n, RESET_CODE);
        expected_trim = trim_expected();
        expected_fail = trim_fail_expected();
        calibrate(n, 1'b0, reached);
        check(same_order("BIAS BAND CHECK ACQUIRE TRIM CHECK ACQUIRE LOCKED "),
              "states are not the rules' order with CHECK again after TRIM");
        check(!cal && first_acquire_band == expected_band,
              $sformatf("band %0d before the trim against %0d from the rules", first_acquire_band, expected_band));
        check(trim == expected_trim && trim_fail == expected_fail,
              $sformatf("trim %0d (fail %0d) against %0d (fail %0d)", trim, trim_fail, expected_trim, expected_fail));
        check(band_accepted(band, n, trim), $sformatf("band %0d not accepted at trim %0d", band, trim));
        check(last_check_trim == trim, "the last CHECK counted at another trim code than the one kept");
        check_gain(n);
        check(locked && ndiv == n / 2 && fb_on_target(), "not locked on N * fref");
        end_case();
    endtask

    // band 0 at ss_hot on the drawn ring at level 2 against trim code
    // (make band-codes CORNER=ss_hot, extracted ring, real bias and regulator)
    localparam real SS_HOT_LEVEL0 = 558.3e6;    // Hz, level 0 at code 8

    function automatic real ss_hot_level2(input int code);
        case (code)
            0:       return  824.2e6;
            1:       return  880.0e6;
            2:       return  933.7e6;
            3:       return  970.7e6;
            4:       return 1015.3e6;
            5:       return 1045.3e6;
            6:       return 1075.1e6;
            7:       return 1097.1e6;
            8:       return 1129.5e6;
            9:       return 1150.5e6;
            10:      return 1175.8e6;
            11:      return 1191.1e6;
            12:      return 1212.3e6;
            13:      return 1230.3e6;
            14:      return 1244.1e6;
            default: return 1256.9e6;
        endcase
    endfunction

    // The trimmed code leaves band 0, the fastest band, short of N = 16 at
    // level 2, while the reset code is accepted. Band 0's curve at code 8 runs
    // through the measured level 0 and level 2, and every code scales it as it
    // scales level 2.
    task automatic case_second_check(input string name);
        bit    reached;
        real   span;
        string codes;
        start_case(name);
        span = model.level_voltage(2'd2) - model.level_voltage(2'd0);
        model.f0    = $sqrt(SS_HOT_LEVEL0 * ss_hot_level2(8));
        model.kappa = $ln(ss_hot_level2(8) / SS_HOT_LEVEL0) / span;
        for (int code = 0; code < 16; code++) begin
            model.trim_scale[code] = ss_hot_level2(code) / ss_hot_level2(8);
        end
        model.null_code = 3.5;
        check(trim_expected() == 4 && !trim_fail_expected(), "the detector's search does not return code 4");
        check(!no_band(16, RESET_CODE) && no_band(16, 4), "the rules do not accept the reset code and refuse code 4");
        calibrate(16, 1'b0, reached);
        codes = "";
        foreach (check_trims[i]) begin
            codes = {codes, $sformatf(" %0d", check_trims[i])};
        end
        check(check_trims.size() == 3 && check_trims[0] == RESET_CODE && check_trims[1] == 4
              && check_trims[2] == RESET_CODE,
              $sformatf("CHECK counted at codes%s, not at 8, 4 and 8 in turn", codes));
        check(trim == RESET_CODE && trim_fail && !cal_fail,
              $sformatf("trim %0d, trim_fail %0d, cal_fail %0d against the reset code with trim_fail", trim, trim_fail, cal_fail));
        check(band == choose_band(16, RESET_CODE), $sformatf("band %0d against %0d from the rules", band, choose_band(16, RESET_CODE)));
        check_gain(16);
        check(locked && ndiv == 8 && fb_on_target(), "not locked on N * fref");
        end_case();
    endtask

    // no band accepted: cal_fail with the loop closed on the nearest band
    task automatic case_cal_fail(input string name, input int n, input real speed);
        bit reached;
        bit cal;
        int expected_band;
        start_case(name);
        model.speed = speed;
        expected_band = choose_band(n, RESET_CODE);
        cal           = no_band(n, RESET_CODE);
        write_register(RATIO_REGISTER, n);
        write_register(CONTROL_REGISTER, 1);
        wait_state(CAL_FAIL, CALIBRATION, reached);
        check(reached && cal, "no CAL_FAIL where the rules accept no band");
        check(cal_fail && !locked, "cal_fail not set");
        check(band == expected_band, $sformatf("band %0d against the nearest %0d", band, expected_band));
        check(pump_enable && !preset, "loop not closed");
        check_gain(n);
        run(3000);
        check(state == CAL_FAIL && band == expected_band, "CAL_FAIL not held");
        end_case();
    endtask

    // band 0 just reaches N = 16 with its 2 % to spare
    task automatic case_slow_ring(input string name, input real speed);
        bit reached;
        start_case(name);
        model.speed = speed;
        calibrate(16, 1'b1, reached);
        check(!no_band(16, RESET_CODE) && band == choose_band(16, RESET_CODE),
              $sformatf("band %0d against %0d from the rules", band, choose_band(16, RESET_CODE)));
        check(!cal_fail && locked && fb_on_target(), "no lock without cal_fail");
        check_gain(16);
        end_case();
    endtask

    task automatic case_trim(input string name, input real null_code, input real offset);
        bit reached;
        bit expected_fail;
        int expected_trim;
        start_case(name);
        model.null_code = null_code;
        model.offset    = offset;
        expected_trim = trim_expected();
        expected_fail = trim_fail_expected();
        calibrate(16, 1'b0, reached);
        check(trim == expected_trim && trim_fail == expected_fail,
              $sformatf("trim %0d (fail %0d) against %0d (fail %0d), crossings %0d and %0d",
                        trim, trim_fail, expected_trim, expected_fail, crossing(1'b0), crossing(1'b1)));
        check(!detector_enable, "detector left on");
        end_case();
    endtask

    // two calibrations with unequal gain counts
    task automatic case_gain_order(input string name, input real first_kappa, input real second_kappa);
        bit reached;
        int first_gain;
        int second_gain;
        start_case(name);
        model.kappa = first_kappa;
        calibrate(16, 1'b1, reached);
        check_gain(16);
        read_register(GAIN_REGISTER, first_gain);
        write_register(CONTROL_REGISTER, 0);
        model.kappa = second_kappa;
        write_register(CONTROL_REGISTER, 3);
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached, "no lock after the second calibration");
        check_gain(16);
        read_register(GAIN_REGISTER, second_gain);
        check(first_gain != second_gain, "the two gain counts are equal, so the order is not tested");
        end_case();
    endtask

    // ratio write while LOCKED with the band held
    task automatic case_ratio_hold(input string name, input int n_old, input int n_new);
        bit reached;
        int old_band;
        int old_icp;
        int entries;
        int status;
        start_case(name);
        calibrate(n_old, 1'b1, reached);
        old_band = band;
        old_icp  = icp;
        check(hold_band(`CHECK_LOW, `CHECK_HIGH, n_old, n_new), "the rules do not hold the band for this step");
        entries = band_entries;
        write_register(RATIO_REGISTER, n_new);
        run(40);
        read_register(STATUS_REGISTER, status);
        check((status & 1) == 0, "lock not cleared at the write");
        wait_state(LOCKED, 2048 + 1100, reached);
        check(reached, "no relock with the band held");
        check(band_entries == entries, "band search ran on a held step");
        check(band == old_band, "band changed");
        check(icp == icp_for_ratio_step(old_icp, n_old, n_new),
              $sformatf("icp %0d against %0d", icp, icp_for_ratio_step(old_icp, n_old, n_new)));
        check(ndiv == n_new / 2 && fb_on_target(), "not locked on the new ratio");
        end_case();
    endtask

    // ratio walk that leaves the held band's window
    task automatic case_ratio_walk(input string name);
        bit reached;
        bit hold;
        bit searched;
        int n_check;
        int entries;
        int old_icp;
        int old_band;
        start_case(name);
        calibrate(8, 1'b1, reached);
        n_check  = 8;
        searched = 1'b0;
        for (int n = 10; n <= 14; n += 2) begin
            hold     = hold_band(`CHECK_LOW, `CHECK_HIGH, n_check, n);
            entries  = band_entries;
            old_icp  = icp;
            old_band = band;
            write_register(RATIO_REGISTER, n);
            wait_relock(2048 + CALIBRATION, reached);
            check(reached, $sformatf("no lock at N = %0d", n));
            if (hold) begin
                check(band_entries == entries && band == old_band, $sformatf("band not held at N = %0d", n));
                check(icp == icp_for_ratio_step(old_icp, n - 2, n),
                      $sformatf("icp %0d at N = %0d against %0d", icp, n, icp_for_ratio_step(old_icp, n - 2, n)));
            end else begin
                searched = 1'b1;
                n_check  = n;
                check(band_entries == entries + 1, $sformatf("no band search at N = %0d", n));
                check(band == choose_band(n, RESET_CODE), $sformatf("band %0d at N = %0d", band, n));
            end
        end
        check(searched, "the walk never left the held band's window");
        end_case();
    endtask

    // held band that cannot reach: band search only after the time-out
    task automatic case_ratio_timeout(input string name);
        bit reached;
        int write_cycle;
        int entries;
        start_case(name);
        calibrate(12, 1'b1, reached);
        check(hold_band(`CHECK_LOW, `CHECK_HIGH, 12, 14), "the rules do not hold the band");
        entries = band_entries;
        model.speed = 0.75;
        check(model.frequency(1.25, band, trim) < 14 * FREF, "the held band still reaches");
        write_register(RATIO_REGISTER, 14);
        write_cycle = cycle;
        wait_relock(2048 + CALIBRATION, reached);
        check(reached, "no lock after the time-out");
        check(band_entries == entries + 1 && last_band_entry - write_cycle >= 2048,
              $sformatf("band search %0d cycles after the write", last_band_entry - write_cycle));
        check(band == choose_band(14, RESET_CODE), "band after the search");
        end_case();
    endtask

    // ratio write outside LOCKED is kept and applied on entry to LOCKED
    task automatic case_write_during(input string name, input logic [2:0] when, input int delay);
        bit reached;
        bit hold;
        int n_new;
        int old_icp;
        start_case(name);
        n_new = 12;
        write_register(RATIO_REGISTER, 16);
        write_register(CONTROL_REGISTER, 3);
        wait_state(when, CALIBRATION, reached);
        run(delay);
        write_register(RATIO_REGISTER, n_new);
        clear_monitors();
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached, "no lock at the old ratio");
        check(ndiv == 8 && ndiv_changes == 0, "ratio applied before LOCKED");
        check_gain(16);
        hold    = hold_band(`CHECK_LOW, `CHECK_HIGH, 16, n_new);
        old_icp = icp;
        wait_relock(2048 + CALIBRATION, reached);
        check(reached && ndiv == n_new / 2 && fb_on_target(), "no lock at the new ratio");
        if (hold) begin
            check(icp == icp_for_ratio_step(old_icp, 16, n_new), "icp not scaled");
        end else begin
            check(band == choose_band(n_new, RESET_CODE), "band after the search");
        end
        end_case();
    endtask

    // ratio write in CAL_FAIL restarts the band search
    task automatic case_write_in_cal_fail(input string name);
        bit reached;
        start_case(name);
        model.speed = 0.6;
        write_register(RATIO_REGISTER, 16);
        write_register(CONTROL_REGISTER, 3);
        wait_state(CAL_FAIL, CALIBRATION, reached);
        check(reached, "no CAL_FAIL at N = 16");
        clear_monitors();
        write_register(RATIO_REGISTER, 8);
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached && !cal_fail, "no lock after the write");
        check(same_order("BAND CHECK ACQUIRE LOCKED "), "the write did not restart BAND");
        check(band == choose_band(8, RESET_CODE) && !no_band(8, RESET_CODE), "band at N = 8");
        end_case();
    endtask

    // loss of lock, band search and relock
    task automatic case_loss_of_lock(input string name);
        bit reached;
        start_case(name);
        calibrate(16, 1'b1, reached);
        clear_monitors();
        model.fixed_fb = FREF * 1.05;
        wait_state(BAND, 600, reached);
        check(reached && !locked, "no loss of lock within two windows");
        model.fixed_fb = 0.0;
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached && fb_on_target(), "no relock");
        check(band == choose_band(16, RESET_CODE), "band after the relock");
        end_case();
    endtask

    task automatic case_fallback(input string name);
        bit reached;
        start_case(name);
        model.null_code = 3.2;
        calibrate(16, 1'b1, reached);
        check(same_order("BIAS BAND CHECK ACQUIRE LOCKED "), "states are not the fallback order");
        check(detector_cycles == 0 && trim == RESET_CODE && !trim_fail, "trim moved in fallback");
        check_gain(16);
        end_case();
    endtask

    task automatic case_manual(input string name);
        bit reached;
        int manual_band;
        start_case(name);
        manual_band = choose_band(16, 5);
        write_register(CONTROL_REGISTER, 4);
        write_register(BAND_REGISTER, manual_band);
        write_register(TRIM_REGISTER, 5);
        write_register(ICP_REGISTER, 20);
        write_register(RATIO_REGISTER, 16);
        write_register(CONTROL_REGISTER, 5);
        wait_state(LOCKED, CALIBRATION, reached);
        check(reached, "no lock in manual mode");
        check(same_order("BIAS ACQUIRE LOCKED "), "calibration ran in manual mode");
        check(band == manual_band && trim == 5 && icp == 20, "codes are not the written ones");
        write_register(ICP_REGISTER, 25);
        run(2);
        check(icp == 25, "icp write not applied");
        end_case();
    endtask

    task automatic refused_write(input logic [2:0] address, input int data, input bit refused, input string what);
        int status;
        write_register(STATUS_REGISTER, 0);
        write_register(address, data);
        read_register(STATUS_REGISTER, status);
        check(((status >> 6) & 1) == refused, $sformatf("%s %s", what, refused ? "not refused" : "refused"));
    endtask

    task automatic case_refused_writes(input string name);
        int ratio;
        start_case(name);
        refused_write(RATIO_REGISTER, 7, 1'b1, "ratio 7");
        refused_write(RATIO_REGISTER, 9, 1'b1, "ratio 9");
        refused_write(RATIO_REGISTER, 13, 1'b1, "ratio 13");
        refused_write(RATIO_REGISTER, 18, 1'b1, "ratio 18");
        refused_write(RATIO_REGISTER, 0, 1'b1, "ratio 0");
        refused_write(RATIO_REGISTER, 16'h0108, 1'b1, "ratio 264");
        check(!`RATIO_PENDING, "a refused ratio is pending");
        refused_write(BAND_REGISTER, 3, 1'b1, "band outside manual mode");
        refused_write(ICP_REGISTER, 10, 1'b1, "icp outside manual mode");
        refused_write(GAIN_REGISTER, 5, 1'b1, "gain write");
        write_register(CONTROL_REGISTER, 4);
        refused_write(BAND_REGISTER, 8, 1'b1, "band 8");
        refused_write(TRIM_REGISTER, 16, 1'b1, "trim 16");
        refused_write(ICP_REGISTER, 0, 1'b1, "icp 0");
        refused_write(ICP_REGISTER, 32, 1'b1, "icp 32");
        check(band == 0 && trim == 8 && icp == 12, "a refused code was applied");
        refused_write(BAND_REGISTER, 7, 1'b0, "band 7");
        refused_write(ICP_REGISTER, 31, 1'b0, "icp 31");
        refused_write(RATIO_REGISTER, 10, 1'b0, "ratio 10");
        run(2);
        check(band == 7 && icp == 31, "a valid manual code was not applied");
        write_register(CONTROL_REGISTER, 5);
        run(300);
        read_register(RATIO_REGISTER, ratio);
        check(ratio == 5 && ndiv == 5, "the valid ratio was not applied");
        end_case();
    endtask

    task automatic case_reset_mid_calibration(input string name);
        bit reached;
        int control;
        start_case(name);
        write_register(RATIO_REGISTER, 16);
        write_register(CONTROL_REGISTER, 1);
        wait_state(CHECK, CALIBRATION, reached);
        run(500);
        reset_n = 1'b0;
        #3;
        check(!bias_enable && preset && !pump_enable && !detector_enable && !swap, "controls not at reset");
        check(band == 0 && trim == 8 && icp == 12 && ndiv == 8 && level == 1, "codes not at reset");
        check(!locked && !cal_fail && !trim_fail, "status not at reset");
        run(3);
        @(negedge ref_clk);
        reset_n = 1'b1;
        run(2);
        read_register(CONTROL_REGISTER, control);
        check(control == 0 && state == OFF, "not disabled after reset");
        clear_monitors();
        calibrate(16, 1'b1, reached);
        check(band == choose_band(16, RESET_CODE), "band after the reset");
        end_case();
    endtask

    // lock windows: within one count locks, two holds lock, three loses it
    task automatic case_lock_window(input string name);
        bit reached;
        start_case(name);
        write_register(CONTROL_REGISTER, 4);
        write_register(RATIO_REGISTER, 16);
        model.fixed_fb = FREF * 258.0 / 256.0;
        write_register(CONTROL_REGISTER, 5);
        wait_state(LOCKED, 256 * 10, reached);
        check(!reached, "locked two counts off");
        model.fixed_fb = FREF * 255.0 / 256.0;
        wait_state(LOCKED, 256 * 7, reached);
        check(reached, "no lock one count slow");
        model.fixed_fb = FREF * 257.0 / 256.0;
        run(256 * 6);
        check(state == LOCKED, "lock lost one count fast");
        model.fixed_fb = FREF * 254.0 / 256.0;
        run(256 * 6);
        check(state == LOCKED, "lock lost two counts slow");
        model.fixed_fb = FREF * 259.0 / 256.0;
        wait_state(ACQUIRE, 256 * 2 + 4, reached);
        check(reached, "lock kept three counts fast");
        end_case();
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        failures    = 0;
        cases       = 0;
        edge_faults = 0;
        cycle       = 0;
        misses      = "";

        case_calibration("calibration_n16", 16, 7.3);
        case_calibration("calibration_n8", 8, 4.6);
        case_second_check("second_check_refused");
        case_slow_ring("slow_ring_n16", 0.754);
        case_cal_fail("cal_fail_slow", 16, 0.45);
        case_cal_fail("cal_fail_fast", 8, 2.5);
        case_trim("trim_no_crossing", 30.0, 0.0);
        case_trim("trim_one_state_crossing", 13.5, 2.6);
        case_trim("trim_offset_positive", 6.3, 2.6);
        case_trim("trim_offset_negative", 9.6, -2.2);
        case_gain_order("gain_high_then_low", 2.5, 1.7);
        case_gain_order("gain_low_then_high", 1.7, 2.5);
        case_ratio_hold("ratio_12_to_14", 12, 14);
        case_ratio_hold("ratio_14_to_12", 14, 12);
        case_ratio_walk("ratio_walk_8_to_14");
        case_ratio_timeout("ratio_held_band_short");
        case_write_during("write_during_check", CHECK, 300);
        case_write_during("write_during_acquire", ACQUIRE, 20);
        case_write_in_cal_fail("write_in_cal_fail");
        case_loss_of_lock("loss_of_lock");
        case_fallback("fallback");
        case_manual("manual");
        case_refused_writes("refused_writes");
        case_reset_mid_calibration("reset_mid_calibration");
        case_lock_window("lock_window");

        if (misses != "") begin
            $display("misses:%s", misses);
        end
        $display("logic.failures %0d", failures);
        $display("logic.cases %0d", cases);
        $finish(0);
    end

endmodule
