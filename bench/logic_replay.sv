module logic_replay;
    logic clk_ref = 0, clk_div = 0, rst_n = 0, phase_ok = 0, wr_en = 0, addr = 0;
    logic [7:0] wdata = 0;
    logic [3:0] band, trim;
    logic [2:0] p;
    logic preset, pump_en, out_en, clear, lock, loss_of_lock, cal_failed, coarse_bypass;

    pll_logic dut (.*);

    initial begin
        `include "stimulus.svh"
        $display("%0.3f ns end", $realtime / 1e6);
        $finish;
    end

    // state, lock detector and pins
    always @(dut.sequencer.state)
        $display("%0.3f ns state %s", $realtime / 1e6, dut.sequencer.state.name());
    always @(posedge clk_ref)
        if (dut.detector.enable && dut.detector.window_cycle == 0)
            $display("%0.3f ns window count %0d, good windows %0d", $realtime / 1e6,
                     dut.detector.window_count, dut.detector.good_windows);
    always @(dut.detector.phase_held)
        if (dut.detector.phase_held == 0 || dut.detector.phase_held == 64)
            $display("%0.3f ns phase held %0d", $realtime / 1e6, dut.detector.phase_held);
    always @(dut.detector.phase_missed)
        if (dut.detector.phase_missed != 0)
            $display("%0.3f ns phase missed %0d", $realtime / 1e6, dut.detector.phase_missed);
    always @(pump_en or lock or out_en or loss_of_lock or cal_failed or preset)
        $display("%0.3f ns replay pump_en %b lock %b out_en %b loss_of_lock %b cal_failed %b preset %b",
                 $realtime / 1e6, pump_en, lock, out_en, loss_of_lock, cal_failed, preset);
    always @(band or trim)
        $display("%0.3f ns band %0d trim %0d", $realtime / 1e6, band, trim);
endmodule
