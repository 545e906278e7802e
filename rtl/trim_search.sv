// ==============================================================================
// trim_search.sv    symmetry-trim search on duty detector decisions
// ==============================================================================

module trim_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       decision,
    output logic [3:0] code,
    output logic       swap,
    output logic       done,
    output logic [3:0] result,
    output logic       trim_fail
);

    localparam logic [3:0] RESET_CODE = 4'd8;
    localparam logic [5:0] SETTLE     = 6'd32;

    typedef enum logic [2:0] {IDLE, READ, EVALUATE, NEXT, FINISH} phase_t;
    typedef enum logic [1:0] {OUTWARD_DOWN, OUTWARD_UP, BISECT, FIRST} mode_t;

    phase_t             phase;
    mode_t              mode;
    logic [5:0]         timer;
    logic               swap_state;
    logic signed [5:0]  low;
    logic signed [5:0]  high;
    logic signed [5:0]  probe;
    logic signed [5:0]  next_probe;
    logic signed [5:0]  sum;
    logic [4:0]         step;
    logic               passed;
    logic               first_found;
    logic [3:0]         first_crossing;
    logic               found;
    logic [3:0]         crossing_mean;

    assign sum   = low + high;
    assign found = high >= 6'sd1 && high <= 6'sd15;

    always_comb begin
        case (mode)
            OUTWARD_DOWN: next_probe = (high - $signed({1'b0, step}) > low + 6'sd1)
                                       ? high - $signed({1'b0, step}) : low + 6'sd1;
            OUTWARD_UP:   next_probe = (low + $signed({1'b0, step}) < high - 6'sd1)
                                       ? low + $signed({1'b0, step}) : high - 6'sd1;
            default:      next_probe = sum >>> 1;
        endcase
    end

    assign crossing_mean = 4'(({1'b0, first_crossing} + {1'b0, high[3:0]} + 5'd1) >> 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase          <= IDLE;
            mode           <= FIRST;
            timer          <= '0;
            swap_state     <= 1'b0;
            passed         <= 1'b0;
            low            <= -6'sd1;
            high           <= 6'sd16;
            probe          <= 6'sd8;
            step           <= 5'd1;
            first_found    <= 1'b0;
            first_crossing <= '0;
            code           <= RESET_CODE;
            swap           <= 1'b0;
            done           <= 1'b0;
            result         <= RESET_CODE;
            trim_fail      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                swap_state <= 1'b0;
                low        <= -6'sd1;
                high       <= 6'sd16;
                step       <= 5'd1;
                mode       <= FIRST;
                probe      <= $signed({2'b0, RESET_CODE});
                code       <= RESET_CODE;
                swap       <= 1'b0;
                timer      <= '0;
                phase      <= READ;
            end else begin
                case (phase)

                    // Each probe is read afresh in the swap state searched. A settled
                    // decision depends only on code and swap, so the crossings are
                    // those of reading every code once in both states.
                    READ:
                        if (timer == SETTLE) begin
                            passed <= decision ^ swap_state;
                            phase  <= EVALUATE;
                        end else begin
                            timer <= timer + 6'd1;
                        end

                    // outward from the start code by doubling steps, then bisection
                    EVALUATE: begin
                        case (mode)
                            FIRST:
                                if (passed) begin
                                    high <= probe;
                                    mode <= OUTWARD_DOWN;
                                end else begin
                                    low  <= probe;
                                    mode <= OUTWARD_UP;
                                end
                            OUTWARD_DOWN:
                                if (!passed) begin
                                    low  <= probe;
                                    mode <= BISECT;
                                end else begin
                                    high <= probe;
                                    step <= step << 1;
                                end
                            OUTWARD_UP:
                                if (passed) begin
                                    high <= probe;
                                    mode <= BISECT;
                                end else begin
                                    low  <= probe;
                                    step <= step << 1;
                                end
                            default:
                                if (passed) begin
                                    high <= probe;
                                end else begin
                                    low <= probe;
                                end
                        endcase
                        phase <= NEXT;
                    end

                    NEXT:
                        if (high - low > 6'sd1) begin
                            probe <= next_probe;
                            code  <= next_probe[3:0];
                            timer <= '0;
                            phase <= READ;
                        end else if (!swap_state) begin
                            first_found    <= found;
                            first_crossing <= high[3:0];
                            swap_state     <= 1'b1;
                            swap           <= 1'b1;
                            low            <= -6'sd1;
                            high           <= 6'sd16;
                            step           <= 5'd1;
                            timer          <= '0;
                            if (found) begin
                                mode  <= FIRST;
                                probe <= high;
                                code  <= high[3:0];
                                phase <= READ;
                            end else begin
                                mode  <= BISECT;
                                phase <= NEXT;
                            end
                        end else begin
                            phase <= FINISH;
                        end

                    // rounded mean of the two crossings, halves up
                    FINISH: begin
                        if (first_found && found) begin
                            result    <= crossing_mean;
                            trim_fail <= 1'b0;
                            code      <= crossing_mean;
                            swap      <= 1'b0;
                        end else begin
                            result    <= RESET_CODE;
                            trim_fail <= 1'b1;
                            code      <= RESET_CODE;
                            swap      <= 1'b0;
                        end
                        phase <= IDLE;
                        done  <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
