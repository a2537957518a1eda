module ref_watchdog (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,
    output logic stopped,
    output logic stopped_ref
);

    localparam int QUIET_CYCLES = 4;

    // reference toggle
    // it moves on the falling edge, so at lock it changes half a cycle away
    // from the divided edges that sample it
    logic toggle;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    // watcher in the divided-clock domain
    logic [2:0] toggle_sync;
    logic [1:0] ack_sync;
    logic       armed;
    logic [2:0] quiet;
    logic [2:0] quiet_next;
    logic       change;

    assign change     = toggle_sync[2] != toggle_sync[1];
    assign quiet_next = change ? 3'd0
                      : quiet == 3'(QUIET_CYCLES) ? quiet : quiet + 3'd1;

    // the flag is held until the reference domain acknowledges it, and it
    // fires again whenever the toggle stops, even during the acknowledge
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle_sync <= '0;
            ack_sync    <= '0;
            armed       <= 1'b0;
            quiet       <= '0;
            stopped     <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], toggle};
            ack_sync    <= {ack_sync[0], stopped_ref};
            quiet       <= quiet_next;
            if (change)
                armed <= 1'b1;
            stopped <= (armed && quiet_next == 3'(QUIET_CYCLES))
                    || (stopped && !ack_sync[1]);
        end
    end

    // flag into the reference domain, which is also the acknowledge
    logic stopped_meta;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            stopped_meta <= 1'b0;
            stopped_ref  <= 1'b0;
        end else begin
            stopped_meta <= stopped;
            stopped_ref  <= stopped_meta;
        end
    end

endmodule
