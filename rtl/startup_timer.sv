module startup_timer #(
    parameter int BYPASS_CYCLES = 88,
    parameter int TRIM_HOLD_CYCLES = 104
) (
    input  logic clk,
    input  logic rst_n,
    output logic coarse_bypass,
    output logic trim_hold
);

    // the reset synchroniser has already taken two edges when this flop
    // leaves reset, so the count starts there and counts edges since rst_n rose
    localparam int SYNC_EDGES = 2;
    localparam int LAST = BYPASS_CYCLES > TRIM_HOLD_CYCLES ? BYPASS_CYCLES : TRIM_HOLD_CYCLES;
    localparam int WIDTH = $clog2(LAST + 1);

    logic [WIDTH-1:0] edges;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges         <= WIDTH'(SYNC_EDGES);
            coarse_bypass <= 1'b1;
        end else begin
            if (edges != WIDTH'(LAST))
                edges <= edges + 1'b1;
            if (edges >= WIDTH'(BYPASS_CYCLES - 1))
                coarse_bypass <= 1'b0;
        end
    end

    // low from the cycle in which the search may start on the next edge
    assign trim_hold = edges < WIDTH'(TRIM_HOLD_CYCLES - 1);

endmodule
