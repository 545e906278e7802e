// ==============================================================================
// lock_detector.sv    counting lock and loss-of-lock detector
// ==============================================================================

module lock_detector #(
    parameter int WIDTH = 14
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] fb_count,
    output logic             locked,
    output logic             lost
);

    // In lock fb runs at fref, so a 256-cycle window holds 256 edges
    localparam logic [WIDTH-1:0] EXPECTED       = WIDTH'(256);
    localparam logic [WIDTH-1:0] LOCK_SPREAD    = WIDTH'(1);
    localparam logic [WIDTH-1:0] LOSS_SPREAD    = WIDTH'(2);
    localparam logic [2:0]       WINDOWS_NEEDED = 3'd4;

    logic [7:0]       timer;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] edges;
    logic [2:0]       good_windows;
    logic             good;
    logic             bad;

    assign edges = fb_count - first;
    assign good  = edges >= EXPECTED - LOCK_SPREAD && edges <= EXPECTED + LOCK_SPREAD;
    assign bad   = edges < EXPECTED - LOSS_SPREAD || edges > EXPECTED + LOSS_SPREAD;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer        <= '0;
            first        <= '0;
            good_windows <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (restart) begin
                timer        <= '0;
                first        <= fb_count;
                good_windows <= '0;
                locked       <= 1'b0;
            end else begin
                timer <= timer + 8'd1;
                if (timer == 8'd255) begin
                    first <= fb_count;
                    if (good) begin
                        if (good_windows == WINDOWS_NEEDED - 3'd1) begin
                            locked <= 1'b1;
                        end else begin
                            good_windows <= good_windows + 3'd1;
                        end
                    end else begin
                        good_windows <= '0;
                    end
                    if (bad && locked) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
