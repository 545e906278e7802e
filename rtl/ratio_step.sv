// ==============================================================================
// ratio_step.sv    band hold and scaled pump code on a ratio write
// ==============================================================================

module ratio_step #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [WIDTH-1:0] low_count,
    input  logic [WIDTH-1:0] high_count,
    input  logic [3:0]       check_m,
    input  logic [3:0]       old_m,
    input  logic [3:0]       new_m,
    input  logic [4:0]       icp,
    output logic             done,
    output logic             hold,
    output logic [4:0]       scaled_icp,

    // divider
    output logic             divide_start,
    output logic [15:0]      numerator,
    output logic [15:0]      denominator,
    input  logic             divide_done,
    input  logic [15:0]      quotient
);

    logic [WIDTH-1:0] low_limit;
    logic [WIDTH-1:0] high_limit;
    logic             busy;

    // Count limits for counts taken at M_check and rescaled to M_new
    // (rules.hold_limits)
    always_comb begin
        case ({check_m, new_m})
            8'h44: begin low_limit = WIDTH'(1003); high_limit = WIDTH'(1045); end
            8'h45: begin low_limit = WIDTH'(1254); high_limit = WIDTH'(1307); end
            8'h46: begin low_limit = WIDTH'(1505); high_limit = WIDTH'(1568); end
            8'h47: begin low_limit = WIDTH'(1756); high_limit = WIDTH'(1829); end
            8'h48: begin low_limit = WIDTH'(2007); high_limit = WIDTH'(2090); end
            8'h54: begin low_limit = WIDTH'(803);  high_limit = WIDTH'(836);  end
            8'h55: begin low_limit = WIDTH'(1003); high_limit = WIDTH'(1045); end
            8'h56: begin low_limit = WIDTH'(1204); high_limit = WIDTH'(1254); end
            8'h57: begin low_limit = WIDTH'(1405); high_limit = WIDTH'(1463); end
            8'h58: begin low_limit = WIDTH'(1606); high_limit = WIDTH'(1672); end
            8'h64: begin low_limit = WIDTH'(669);  high_limit = WIDTH'(697);  end
            8'h65: begin low_limit = WIDTH'(836);  high_limit = WIDTH'(871);  end
            8'h66: begin low_limit = WIDTH'(1003); high_limit = WIDTH'(1045); end
            8'h67: begin low_limit = WIDTH'(1171); high_limit = WIDTH'(1220); end
            8'h68: begin low_limit = WIDTH'(1338); high_limit = WIDTH'(1394); end
            8'h74: begin low_limit = WIDTH'(573);  high_limit = WIDTH'(598);  end
            8'h75: begin low_limit = WIDTH'(717);  high_limit = WIDTH'(747);  end
            8'h76: begin low_limit = WIDTH'(860);  high_limit = WIDTH'(896);  end
            8'h77: begin low_limit = WIDTH'(1003); high_limit = WIDTH'(1045); end
            8'h78: begin low_limit = WIDTH'(1147); high_limit = WIDTH'(1195); end
            8'h84: begin low_limit = WIDTH'(501);  high_limit = WIDTH'(523);  end
            8'h85: begin low_limit = WIDTH'(627);  high_limit = WIDTH'(654);  end
            8'h86: begin low_limit = WIDTH'(752);  high_limit = WIDTH'(784);  end
            8'h87: begin low_limit = WIDTH'(878);  high_limit = WIDTH'(915);  end
            default: begin low_limit = WIDTH'(1003); high_limit = WIDTH'(1045); end
        endcase
    end

    // icp * N_new / N_old, halves up
    assign numerator   = 16'({icp, 1'b0} * new_m) + 16'(old_m);
    assign denominator = 16'({old_m, 1'b0});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy         <= 1'b0;
            done         <= 1'b0;
            hold         <= 1'b0;
            scaled_icp   <= 5'd12;
            divide_start <= 1'b0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;
            if (start) begin
                busy         <= 1'b1;
                hold         <= low_count != '0 && low_count < high_count
                             && low_count <= low_limit && high_count >= high_limit;
                divide_start <= 1'b1;
            end else if (busy && divide_done) begin
                busy <= 1'b0;
                done <= 1'b1;
                if (quotient > 16'd31) begin
                    scaled_icp <= 5'd31;
                end else if (quotient == 16'd0) begin
                    scaled_icp <= 5'd1;
                end else begin
                    scaled_icp <= quotient[4:0];
                end
            end
        end
    end

endmodule
