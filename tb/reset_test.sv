// ==============================================================================
// reset_test.sv    unknown outputs of the controller after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic        ref_clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        fb = 1'bx;
    logic        duty = 1'bx;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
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

    int          unknowns;

    umaring_controller dut (.*);

    always #8 ref_clk = !ref_clk;

    // every output bit, read bus included
    function automatic int count_unknown();
        logic [46:0] outputs;
        int          found;
        outputs = {reg_read_data, bias_enable, preset, level, pump_enable, icp, band, trim, ndiv,
                   detector_enable, swap, locked, cal_fail, trim_fail};
        found = 0;
        foreach (outputs[i]) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                found++;
            end
        end
        return found;
    endfunction

    task automatic sample(input string when);
        int found;
        for (int address = 0; address < 8; address++) begin
            reg_address = 3'(address);
            #1;
            found = count_unknown();
            if (found != 0) begin
                $display("unknown: %0d output bits %s, register %0d", found, when, address);
            end
            unknowns += found;
        end
    endtask

    // Reset is asserted with fb and duty unknown and never toggled, so the fb
    // domain sees no clock and must still read back as zero
    initial begin
        unknowns = 0;
        #3 reset_n = 1'b0;
        #1 sample("during reset");
        repeat (3) @(posedge ref_clk);
        #1 sample("after three cycles of reset");
        @(negedge ref_clk);
        reset_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1 sample("after release");
        fb   = 1'b0;
        duty = 1'b0;
        repeat (20) @(posedge ref_clk);
        #1 sample("twenty cycles after release");
        $display("logic.reset_unknowns %0d", unknowns);
        $finish(0);
    end

endmodule
