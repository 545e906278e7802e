// ==============================================================================
// gain_check.sv    band acceptance and pump code from level counts
// ==============================================================================

module gain_check #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [2:0]       start_band,
    input  logic [3:0]       ratio_m,
    output logic             busy,
    output logic [2:0]       band,
    output logic [1:0]       level,
    output logic             done,
    output logic             accepted,
    output logic             gain_valid,
    output logic [WIDTH-1:0] low_count,
    output logic [WIDTH-1:0] high_count,
    output logic [4:0]       icp,

    // frequency counter
    output logic             count_start,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count,

    // divider
    output logic             divide_start,
    output logic [15:0]      numerator,
    output logic [15:0]      denominator,
    input  logic             divide_done,
    input  logic [15:0]      quotient
);

    // Count limits of the acceptance rule over 1024 cycles (rules.acceptance_limits)
    localparam logic [WIDTH-1:0] CYCLES    = WIDTH'(1024);
    localparam logic [WIDTH-1:0] LOW_LIMIT = WIDTH'(1003);
    localparam logic [15:0]      TWICE_K   = 16'd15956;

    typedef enum logic [1:0] {IDLE, LOW, HIGH, DIVIDE} phase_t;

    phase_t           phase;
    logic [WIDTH-1:0] high_limit;
    logic [WIDTH-1:0] measured_low;
    logic [1:0]       direction;
    logic             low_ok;
    logic             high_ok;
    logic             step_up;
    logic             walk_ends;
    logic [WIDTH-1:0] distance;
    logic [WIDTH:0]   middle;
    logic             better;
    logic             best_valid;
    logic [2:0]       best_band;
    logic [WIDTH-1:0] best_low;
    logic [WIDTH-1:0] best_high;
    logic [WIDTH-1:0] best_distance;
    logic [WIDTH:0]   best_middle;
    logic [WIDTH-1:0] delta;

    localparam logic [1:0] NONE = 2'b00;
    localparam logic [1:0] UP   = 2'b01;
    localparam logic [1:0] DOWN = 2'b10;

    // N + 2 must fit too, except at the top ratio
    always_comb begin
        case (ratio_m)
            4'd4:    high_limit = WIDTH'(1307);
            4'd5:    high_limit = WIDTH'(1254);
            4'd6:    high_limit = WIDTH'(1220);
            4'd7:    high_limit = WIDTH'(1195);
            default: high_limit = WIDTH'(1045);
        endcase
    end

    // acceptance of the band just counted
    assign low_ok    = measured_low <= LOW_LIMIT;
    assign high_ok   = count >= high_limit;
    assign step_up   = !low_ok;
    assign walk_ends = (direction != NONE && direction != (step_up ? UP : DOWN))
                     || (step_up && band == 3'd7) || (!step_up && band == 3'd0);

    // nearest band when none is accepted: distance outside its range, then
    // its middle, then the lower band
    function automatic logic [WIDTH-1:0] outside(input logic [WIDTH-1:0] low, input logic [WIDTH-1:0] high);
        if (low > CYCLES) begin
            return low - CYCLES;
        end else if (high < CYCLES) begin
            return CYCLES - high;
        end
        return '0;
    endfunction

    function automatic logic [WIDTH:0] off_middle(input logic [WIDTH-1:0] low, input logic [WIDTH-1:0] high);
        logic [WIDTH:0] sum;
        sum = {1'b0, low} + {1'b0, high};
        return (sum >= (WIDTH + 1)'(2048)) ? sum - (WIDTH + 1)'(2048) : (WIDTH + 1)'(2048) - sum;
    endfunction

    always_comb begin
        distance      = outside(measured_low, count);
        middle        = off_middle(measured_low, count);
        best_distance = outside(best_low, best_high);
        best_middle   = off_middle(best_low, best_high);
        better = !best_valid || distance < best_distance
              || (distance == best_distance && middle < best_middle)
              || (distance == best_distance && middle == best_middle && band < best_band);
    end

    assign delta       = (high_count > low_count) ? high_count - low_count : '0;
    assign numerator   = TWICE_K + 16'(delta);
    assign denominator = {1'b0, delta, 1'b0};
    assign busy        = phase != IDLE;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            band          <= '0;
            level         <= 2'd1;
            done          <= 1'b0;
            accepted      <= 1'b0;
            gain_valid    <= 1'b0;
            low_count     <= '0;
            high_count    <= '0;
            icp           <= 5'd12;
            measured_low  <= '0;
            direction     <= NONE;
            best_valid    <= 1'b0;
            best_band     <= '0;
            best_low      <= '0;
            best_high     <= '0;
            count_start   <= 1'b0;
            divide_start  <= 1'b0;
        end else begin
            done         <= 1'b0;
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            if (start) begin
                phase       <= LOW;
                band        <= start_band;
                level       <= 2'd0;
                direction   <= NONE;
                best_valid  <= 1'b0;
                count_start <= 1'b1;
            end else begin
                case (phase)
                    LOW:
                        if (count_done) begin
                            measured_low <= count;
                            level        <= 2'd2;
                            count_start  <= 1'b1;
                            phase        <= HIGH;
                        end

                    HIGH:
                        if (count_done) begin
                            if (better) begin
                                best_valid    <= 1'b1;
                                best_band     <= band;
                                best_low      <= measured_low;
                                best_high     <= count;
                            end
                            if (low_ok && high_ok) begin
                                accepted     <= 1'b1;
                                low_count    <= measured_low;
                                high_count   <= count;
                                level        <= 2'd1;
                                phase        <= DIVIDE;
                                divide_start <= 1'b1;
                            end else if (walk_ends) begin
                                accepted     <= 1'b0;
                                band         <= better ? band : best_band;
                                low_count    <= better ? measured_low : best_low;
                                high_count   <= better ? count : best_high;
                                level        <= 2'd1;
                                phase        <= DIVIDE;
                                divide_start <= 1'b1;
                            end else begin
                                band        <= step_up ? band + 3'd1 : band - 3'd1;
                                direction   <= step_up ? UP : DOWN;
                                level       <= 2'd0;
                                count_start <= 1'b1;
                                phase       <= LOW;
                            end
                        end

                    // icp = round(K / delta), halves up, clamped to 1..31
                    DIVIDE:
                        if (divide_done) begin
                            gain_valid <= delta != '0;
                            if (quotient > 16'd31) begin
                                icp <= 5'd31;
                            end else if (quotient == 16'd0) begin
                                icp <= 5'd1;
                            end else begin
                                icp <= quotient[4:0];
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
