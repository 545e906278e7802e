// ==============================================================================
// band_search.sv    binary band search at preset level 1
// ==============================================================================

module band_search #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    output logic [2:0]       band,
    output logic             done,

    // frequency counter
    output logic             count_start,
    output logic             count_long,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count
);

    // N * fref gives fb at fref, so one edge a cycle. The trials count over
    // 64 cycles, and the last two bands over 1024, since 64 cycles cannot
    // tell which of them lies nearer the target.
    localparam logic [WIDTH-1:0] TARGET      = WIDTH'(64);
    localparam logic [WIDTH-1:0] LONG_TARGET = WIDTH'(1024);

    typedef enum logic [1:0] {IDLE, TRIAL, NEAR, FAR} phase_t;

    phase_t           phase;
    logic [2:0]       result;
    logic [1:0]       bit_index;
    logic [WIDTH-1:0] near_count;
    logic [WIDTH-1:0] near_distance;
    logic [WIDTH-1:0] far_distance;
    logic [2:0]       trial;

    assign trial = result | (3'b001 << bit_index);

    assign near_distance = (near_count >= LONG_TARGET) ? near_count - LONG_TARGET : LONG_TARGET - near_count;
    assign far_distance  = (count >= LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;
    assign count_long    = phase == NEAR || phase == FAR;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= IDLE;
            result      <= '0;
            bit_index   <= '0;
            near_count  <= '0;
            band        <= '0;
            done        <= 1'b0;
            count_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            if (start) begin
                phase       <= TRIAL;
                result      <= '0;
                bit_index   <= 2'd2;
                band        <= 3'd4;
                count_start <= 1'b1;
            end else if (count_done) begin
                case (phase)

                    // higher bands run slower, so keep a bit while fb is still fast enough
                    TRIAL: begin
                        if (count >= TARGET) begin
                            result <= trial;
                        end
                        if (bit_index == 2'd0) begin
                            phase <= NEAR;
                            band  <= (count >= TARGET) ? trial : result;
                        end else begin
                            bit_index <= bit_index - 2'd1;
                            band      <= ((count >= TARGET) ? trial : result) | (3'b001 << (bit_index - 2'd1));
                        end
                        count_start <= 1'b1;
                    end

                    // nearest of the last band still fast enough and the next slower one
                    NEAR: begin
                        near_count <= count;
                        if (result == 3'd7) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            phase       <= FAR;
                            band        <= result + 3'd1;
                            count_start <= 1'b1;
                        end
                    end

                    FAR: begin
                        band  <= (far_distance < near_distance) ? result + 3'd1 : result;
                        phase <= IDLE;
                        done  <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
