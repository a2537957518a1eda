module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] edge_count,
    input  logic       phase_ok,
    output logic       locked,
    output logic       lost
);

    localparam int WINDOW_CYCLES = 32;
    localparam int WINDOWS_TO_LOCK = 4;
    localparam int PHASE_HOLD_CYCLES = 64;
    localparam int PHASE_MISS_CYCLES = 4;

    // edge count over each window
    logic [4:0] window_cycle;
    logic [7:0] snapshot;
    logic       primed;
    logic [7:0] window_count;
    logic       window_good;
    logic [2:0] good_windows;
    logic       bad_window;

    assign window_count = edge_count - snapshot;
    assign window_good  = window_count >= 8'(WINDOW_CYCLES - 1)
                       && window_count <= 8'(WINDOW_CYCLES + 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_cycle <= '0;
            snapshot     <= '0;
            primed       <= 1'b0;
            good_windows <= '0;
            bad_window   <= 1'b0;
        end else if (!enable) begin
            window_cycle <= '0;
            primed       <= 1'b0;
            good_windows <= '0;
            bad_window   <= 1'b0;
        end else begin
            window_cycle <= window_cycle + 5'd1;
            bad_window   <= 1'b0;
            if (window_cycle == '0) begin
                snapshot <= edge_count;
                primed   <= 1'b1;
                if (primed && window_good) begin
                    if (good_windows != 3'(WINDOWS_TO_LOCK))
                        good_windows <= good_windows + 3'd1;
                end else if (primed) begin
                    good_windows <= '0;
                    bad_window   <= 1'b1;
                end
            end
        end
    end

    // phase_ok comes from a kit flop clocked 1 ns after the reference edge,
    // so one register samples it safely
    logic       phase_sample;
    logic [6:0] phase_held;
    logic [2:0] phase_missed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sample <= 1'b0;
            phase_held   <= '0;
            phase_missed <= '0;
        end else begin
            phase_sample <= phase_ok;
            if (!enable) begin
                phase_held   <= '0;
                phase_missed <= '0;
            end else if (phase_sample) begin
                if (phase_held != 7'(PHASE_HOLD_CYCLES))
                    phase_held <= phase_held + 7'd1;
                phase_missed <= '0;
            end else begin
                phase_held <= '0;
                if (phase_missed != 3'(PHASE_MISS_CYCLES))
                    phase_missed <= phase_missed + 3'd1;
            end
        end
    end

    assign locked = good_windows == 3'(WINDOWS_TO_LOCK)
                 && phase_held == 7'(PHASE_HOLD_CYCLES);
    assign lost   = bad_window || phase_missed == 3'(PHASE_MISS_CYCLES);

endmodule
