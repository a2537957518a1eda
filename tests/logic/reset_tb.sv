`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       run_clocks = 1'b0;
    logic       rst_n;
    logic       phase_ok = 1'b0;
    logic       wr_en = 1'b0;
    logic       addr = 1'b0;
    logic [7:0] wdata = 8'd0;

    logic [3:0] band;
    logic [3:0] trim;
    logic [2:0] p;
    logic       preset, pump_en, out_en, clear, lock, loss_of_lock, cal_failed, coarse_bypass;

    pll_logic dut (.*);

    always #5.0 if (run_clocks) clk_ref = !clk_ref;
    always #2.3 if (run_clocks) clk_div = !clk_div;

    logic [18:0] outputs;
    assign outputs = {coarse_bypass, trim, cal_failed, loss_of_lock, lock, clear, out_en,
                      pump_en, preset, p, band};

    // reset values: band 8, trim 8, p 0, preset, clear and coarse_bypass high, the rest low
    localparam logic [18:0] EXPECTED = 19'b1_1000_000_1_0_0_1_000_1000;

    int unknowns = 0;
    int mismatches = 0;

    task automatic check(input string when);
        for (int i = 0; i < 19; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                $display("%s: output bit %0d unknown", when, i);
            end
        if (outputs !== EXPECTED) begin
            mismatches++;
            $display("%s: outputs %b, expected %b", when, outputs, EXPECTED);
        end
    endtask

    initial begin
        // asynchronous assert with both clocks stopped
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #4 check("reset, clocks stopped");

        run_clocks = 1'b1;
        #100 check("reset, clocks running");

        // synchronous release
        rst_n = 1'b1;
        #200 check("after release");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
