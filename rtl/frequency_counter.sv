// ==============================================================================
// frequency_counter.sv    fb edges over a window after settling
// ==============================================================================

module frequency_counter #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [6:0]       settle,
    input  logic [10:0]      window,
    input  logic [WIDTH-1:0] fb_count,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

    phase_t           phase;
    logic [10:0]      timer;
    logic [WIDTH-1:0] first;

    // first holds the start count while counting and the result after it
    assign count = first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            timer <= '0;
            first <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase <= SETTLING;
                timer <= '0;
            end else begin
                case (phase)
                    SETTLING:
                        if (timer == {4'b0, settle}) begin
                            first <= fb_count;
                            timer <= 11'd1;
                            phase <= COUNTING;
                        end else begin
                            timer <= timer + 11'd1;
                        end
                    COUNTING:
                        if (timer == window) begin
                            first <= fb_count - first;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            timer <= timer + 11'd1;
                        end
                    default: ;
                endcase
            end
        end
    end

endmodule
