// ==============================================================================
// controller_cosim.sv    controller and register host for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim hands Icarus one input and one output vector, so every control and
// status bit is packed into these two. Bit 0 of each is listed first on the
// XSPICE side (model/cosim.py).
module controller_cosim (
    input  logic [3:0]  inputs,
    output logic [30:0] outputs
);

    logic        ref_clk;
    logic        reset_n;
    logic        fb;
    logic        duty;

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

    logic        ratio_write = 1'b0;
    logic        program_done = 1'b0;

    assign {duty, fb, reset_n, ref_clk} = inputs;

    assign outputs = {dut.state, trim_fail, cal_fail, locked, swap, detector_enable,
                      ndiv, trim, band, icp, pump_enable, level, preset, bias_enable,
                      program_done, ratio_write};

    umaring_controller dut (.*);

    // ------------------------------------------------------------------------------
    // Register host
    // ------------------------------------------------------------------------------

    localparam logic [2:0] CONTROL_REGISTER = 3'd0;
    localparam logic [2:0] RATIO_REGISTER   = 3'd1;
    localparam logic [2:0] BAND_REGISTER    = 3'd2;
    localparam logic [2:0] TRIM_REGISTER    = 3'd3;
    localparam logic [2:0] ICP_REGISTER     = 3'd4;

    // One write takes the bus for one ref cycle, from falling edge to falling edge
    task automatic write_register(input logic [2:0] address, input int data);
        @(negedge ref_clk);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = 16'(data);
        ratio_write    = address == RATIO_REGISTER;
        @(negedge ref_clk);
        reg_write      = 1'b0;
        ratio_write    = 1'b0;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge ref_clk);
    endtask

    // Waits for locked to rise and stay high for the given cycles
    task automatic wait_locked(input int cycles);
        int held;
        held = 0;
        while (held < cycles) begin
            @(negedge ref_clk);
            held = locked ? held + 1 : 0;
        end
    endtask

    // The program (cosim_program.svh) is written by model/cosim.py for each run
    initial begin
        wait (reset_n === 1'b0);
        wait (reset_n === 1'b1);
        wait_cycles(4);
        `include "cosim_program.svh"
        program_done = 1'b1;
    end

endmodule
