// ==============================================================================
// fb_counter.sv    fb edge count, Gray-coded and read on ref
// ==============================================================================

module fb_counter #(
    parameter int WIDTH = 14
) (
    input  logic             fb,
    input  logic             reset_n,
    input  logic             ref_clk,
    input  logic             ref_reset_n,
    output logic [WIDTH-1:0] count
);

    logic             fb_reset_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_ref;
    logic [WIDTH-1:0] next_binary;

    // fb domain
    reset_sync fb_reset (
        .clk      (fb),
        .reset_n  (reset_n),
        .synced_n (fb_reset_n)
    );

    assign next_binary = binary + WIDTH'(1);

    always_ff @(posedge fb or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next_binary;
            gray   <= next_binary ^ (next_binary >> 1);
        end
    end

    // ref domain
    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clk     (ref_clk),
        .reset_n (ref_reset_n),
        .in      (gray),
        .out     (gray_ref)
    );

    always_comb begin
        for (int i = 0; i < WIDTH; i++) begin
            count[i] = ^(gray_ref >> i);
        end
    end

endmodule
