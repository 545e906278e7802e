// ==============================================================================
// divider.sv    sequential restoring divider, one bit a cycle
// ==============================================================================

module divider #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

    localparam int STEPS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH:0]   shifted;
    logic [STEPS-1:0] remaining;
    logic             busy;

    // The caller holds the denominator until done
    assign shifted = {remainder, quotient[WIDTH-1]};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            quotient  <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient  <= numerator;
                remaining <= STEPS'(WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                if (shifted >= {1'b0, denominator}) begin
                    remainder <= WIDTH'(shifted - {1'b0, denominator});
                    quotient  <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted[WIDTH-1:0];
                    quotient  <= {quotient[WIDTH-2:0], 1'b0};
                end
                remaining <= remaining - STEPS'(1);
                if (remaining == STEPS'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
