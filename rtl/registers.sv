// ==============================================================================
// registers.sv    control and status registers 0 to 6
// ==============================================================================

module registers #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             write,
    input  logic [2:0]       address,
    input  logic [15:0]      write_data,
    output logic [15:0]      read_data,

    // control
    output logic             enable,
    output logic             fallback,
    output logic             manual,
    output logic             ratio_pending,
    output logic [3:0]       pending_m,
    input  logic             ratio_taken,
    output logic [2:0]       manual_band,
    output logic [3:0]       manual_trim,
    output logic [4:0]       manual_icp,

    // status
    input  logic [3:0]       ratio_m,
    input  logic [2:0]       band,
    input  logic [3:0]       trim,
    input  logic [4:0]       icp,
    input  logic             locked,
    input  logic             cal_fail,
    input  logic             trim_fail,
    input  logic [2:0]       state,
    input  logic [WIDTH-1:0] gain
);

    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] RATIO   = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] ICP     = 3'd4;
    localparam logic [2:0] STATUS  = 3'd5;
    localparam logic [2:0] GAIN    = 3'd6;

    logic refused;
    logic ratio_valid;
    logic band_valid;
    logic trim_valid;
    logic icp_valid;

    // N even, 8 to 16
    assign ratio_valid = write_data[15:5] == '0 && !write_data[0]
                      && write_data[4:0] >= 5'd8 && write_data[4:0] <= 5'd16;
    assign band_valid  = manual && write_data <= 16'd7;
    assign trim_valid  = manual && write_data <= 16'd15;
    assign icp_valid   = manual && write_data >= 16'd1 && write_data <= 16'd31;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b0;
            fallback      <= 1'b0;
            manual        <= 1'b0;
            ratio_pending <= 1'b0;
            pending_m     <= 4'd8;
            manual_band   <= 3'd0;
            manual_trim   <= 4'd8;
            manual_icp    <= 5'd12;
            refused       <= 1'b0;
        end else begin
            if (ratio_taken) begin
                ratio_pending <= 1'b0;
            end
            if (write) begin
                case (address)
                    CONTROL: {manual, fallback, enable} <= write_data[2:0];
                    RATIO:
                        if (ratio_valid) begin
                            ratio_pending <= 1'b1;
                            pending_m     <= write_data[4:1];
                        end else begin
                            refused <= 1'b1;
                        end
                    BAND:
                        if (band_valid) begin
                            manual_band <= write_data[2:0];
                        end else begin
                            refused <= 1'b1;
                        end
                    TRIM:
                        if (trim_valid) begin
                            manual_trim <= write_data[3:0];
                        end else begin
                            refused <= 1'b1;
                        end
                    ICP:
                        if (icp_valid) begin
                            manual_icp <= write_data[4:0];
                        end else begin
                            refused <= 1'b1;
                        end
                    STATUS:  refused <= 1'b0;
                    default: refused <= 1'b1;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CONTROL: read_data = {13'b0, manual, fallback, enable};
            RATIO:   read_data = {12'b0, ratio_m};
            BAND:    read_data = {13'b0, band};
            TRIM:    read_data = {12'b0, trim};
            ICP:     read_data = {11'b0, icp};
            STATUS:  read_data = {9'b0, refused, state, trim_fail, cal_fail, locked};
            GAIN:    read_data = 16'(gain);
            default: read_data = '0;
        endcase
    end

endmodule
