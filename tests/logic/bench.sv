`timescale 1ps / 1fs

module bench;

    localparam int  HISTORY = 1 << 17;
    localparam real REF_HALF_PS = 5000.0;
    localparam int  TARGET = 32;
    localparam int  TRIM_STEP_CYCLES = 20;
    localparam int  PRESET_CYCLES = 10;
    localparam int  LOCK_TIMEOUT_CYCLES = 600;
    localparam int  BYPASS_CYCLES = 88;
    localparam int  TRIM_HOLD_CYCLES = 104;
    localparam int  MAX_REPORTS = 12;

    // stimulus
    logic       clk_ref = 1'b0;
    logic       ref_running = 1'b0;
    logic       rst_n = 1'b0;
    logic       wr_en = 1'b0;
    logic       addr = 1'b0;
    logic [7:0] wdata = 8'd0;
    real        temp_c = 27.0;

    // logic outputs
    logic [3:0] band;
    logic [3:0] trim;
    logic [2:0] p;
    logic       preset;
    logic       pump_en;
    logic       out_en;
    logic       clear;
    logic       lock;
    logic       loss_of_lock;
    logic       cal_failed;
    logic       coarse_bypass;

    // analog model outputs
    logic clk_div;
    logic phase_ok;
    logic clk_out;
    logic gate;
    real  vctrl;

    pll_logic dut (
        .clk_ref       (clk_ref),
        .clk_div       (clk_div),
        .rst_n         (rst_n),
        .phase_ok      (phase_ok),
        .wr_en         (wr_en),
        .addr          (addr),
        .wdata         (wdata),
        .band          (band),
        .trim          (trim),
        .p             (p),
        .preset        (preset),
        .pump_en       (pump_en),
        .out_en        (out_en),
        .clear         (clear),
        .lock          (lock),
        .loss_of_lock  (loss_of_lock),
        .cal_failed    (cal_failed),
        .coarse_bypass (coarse_bypass)
    );

    pll_analog analog (
        .clk_ref          (clk_ref),
        .band             (band),
        .trim             (trim),
        .p                (p),
        .preset           (preset),
        .pump_en          (pump_en),
        .out_en           (out_en),
        .clear            (clear),
        .temp_c           (temp_c),
        .rst_n            (rst_n),
        .coarse_bypass    (coarse_bypass),
        .clk_div          (clk_div),
        .phase_ok         (phase_ok),
        .clk_out          (clk_out),
        .gate             (gate),
        .vctrl            (vctrl)
    );

    // nominal model parameters
    task automatic load_nominal_parameters();
        real volts [5] = '{0.0, 0.3, 0.6, 0.9, 1.2};

        pll_params::set_value("f_ref_hz", 0, 1.0e8);
        pll_params::set_value("vmid_v", 0, 0.6);
        pll_params::set_value("temp_c", 0, 27.0);
        pll_params::set_value("vco_gamma", 0, 0.78);
        pll_params::set_value("vco_scale_hz", 0, 26.4503e6);
        pll_params::set_value("vco_iu_points", 0, 5.0);
        foreach (volts[k]) begin
            pll_params::set_value("vco_iu_v", k, volts[k]);
            pll_params::set_value("vco_iu_a", k, 10.0e-6 * (1.0 + 0.58 * (volts[k] - 0.6)));
        end
        for (int code = 0; code < 16; code++) begin
            pll_params::set_value("vco_trim_gain", code, 1.0815 ** code);
            pll_params::set_value("vco_band_units", code, 10.0 + code);
        end
        pll_params::set_value("vco_drift_per_k", 0, -1.5e-4);
        for (int code = 0; code < 16; code++) begin
            pll_params::set_value("vco_pole_hz", code, 28.0e6);
            pll_params::set_value("vco_slope_factor", code, 1.0);
            pll_params::set_value("vco_delay_s", code, 0.0);
            pll_params::set_value("vco_lag_s", code, 5.684e-9);
            pll_params::set_value("vco_second_lag_s", code, 1.0e-15);
            pll_params::set_value("vco_third_lag_s", code, 1.0e-15);
            pll_params::set_value("vco_second_share", code, 1.0);
        end
        pll_params::set_value("coarse_share", 0, 0.8);
        pll_params::set_value("coarse_tau_s", 0, 1.6e-6);
        pll_params::set_value("coarse_bypass_tau_s", 0, 40.0e-9);
        pll_params::set_value("coarse_start_s", 0, 300.0e-9);
        pll_params::set_value("divider_delay_s", 0, 300.0e-12);
        pll_params::set_value("pfd_reset_pulse_s", 0, 350.0e-12);
        pll_params::set_value("pfd_window_s", 0, 1.0e-9);
        pll_params::set_value("pump_icp_up_a", 0, 250.0e-6);
        pll_params::set_value("pump_icp_dn_a", 0, 250.0e-6);
        pll_params::set_value("pump_v_max_v", 0, 0.95);
        pll_params::set_value("pump_v_min_v", 0, 0.25);
        pll_params::set_value("filter_rz_ohm", 0, 1500.0);
        pll_params::set_value("filter_cz_f", 0, 20.0e-12);
        pll_params::set_value("filter_cp_f", 0, 20.0e-12);
        pll_params::set_value("tcc_lag_s", 0, 3.0e-9);
        pll_params::set_value("tcc_tau_f_s", 0, 3.0e-9);
        pll_params::set_value("tcc_tau_s_s", 0, 0.5e-6);
        pll_params::set_value("tcc_law_points", 0, 4);
        pll_params::set_value("tcc_law_v", 0, -0.3);
        pll_params::set_value("tcc_law_v", 1, -0.05);
        pll_params::set_value("tcc_law_v", 2, 0.05);
        pll_params::set_value("tcc_law_v", 3, 0.3);
        pll_params::set_value("tcc_law_a", 0, 35.0e-6);
        pll_params::set_value("tcc_law_a", 1, 35.0e-6);
        pll_params::set_value("tcc_law_a", 2, -35.0e-6);
        pll_params::set_value("tcc_law_a", 3, -35.0e-6);
        pll_params::set_value("preset_settle_s", 0, 20.0e-9);
        pll_params::set_value("step_s", 0, 10.0e-12);
        pll_params::loaded = 1'b1;
    endtask

    // reference, stopped low when ref_running falls
    always begin
        #(REF_HALF_PS);
        if (ref_running || clk_ref)
            clk_ref = !clk_ref;
    end

    // divided edges seen the way the logic sees them
    logic [7:0] monitor_div = '0;
    logic [7:0] monitor_gray = '0;
    logic [7:0] monitor_meta = '0;
    logic [7:0] monitor_sync = '0;

    always @(posedge clk_div) begin
        monitor_div  <= monitor_div + 8'd1;
        monitor_gray <= (monitor_div + 8'd1) ^ ((monitor_div + 8'd1) >> 1);
    end

    always @(posedge clk_ref) begin
        monitor_meta <= monitor_gray;
        monitor_sync <= monitor_meta;
    end

    function automatic logic [7:0] gray_to_binary(logic [7:0] gray);
        logic [7:0] value;
        value = gray;
        for (int shift = 1; shift < 8; shift++)
            value = value ^ (gray >> shift);
        return value;
    endfunction

    int output_edges = 0;

    always @(posedge clk_out)
        output_edges++;

    // history, one entry for each reference cycle, taken mid-cycle
    // cycle c runs from rising edge c to rising edge c + 1, and the logic
    // acts at edge c + 1 on what it saw during cycle c
    int         cycle = 0;
    logic [3:0] hist_band [HISTORY];
    logic [3:0] hist_trim [HISTORY];
    logic [2:0] hist_p [HISTORY];
    logic       hist_preset [HISTORY];
    logic       hist_pump [HISTORY];
    logic       hist_out_en [HISTORY];
    logic       hist_clear [HISTORY];
    logic       hist_lock [HISTORY];
    logic       hist_loss [HISTORY];
    logic       hist_cal [HISTORY];
    logic       hist_bypass [HISTORY];
    logic       hist_gate [HISTORY];
    logic       hist_phase_ok [HISTORY];
    logic [7:0] hist_count [HISTORY];
    int         hist_output_edges [HISTORY];

    always @(posedge clk_ref)
        cycle = cycle + 1;

    always @(negedge clk_ref) begin
        if (cycle < HISTORY) begin
            hist_band[cycle]         = band;
            hist_trim[cycle]         = trim;
            hist_p[cycle]            = p;
            hist_preset[cycle]       = preset;
            hist_pump[cycle]         = pump_en;
            hist_out_en[cycle]       = out_en;
            hist_clear[cycle]        = clear;
            hist_lock[cycle]         = lock;
            hist_loss[cycle]         = loss_of_lock;
            hist_cal[cycle]          = cal_failed;
            hist_bypass[cycle]       = coarse_bypass;
            hist_gate[cycle]         = gate;
            hist_phase_ok[cycle]     = phase_ok;
            hist_count[cycle]        = gray_to_binary(monitor_sync);
            hist_output_edges[cycle] = output_edges;
        end
    end

    // results
    real   worst_start = 0.0;
    real   worst_start_nearest = 0.0;
    int    worst_start_n = 0;
    int    failures = 0;
    int    cases = 0;
    int    case_failures = 0;
    string case_name = "power-up";
    string failed_cases [$];

    task automatic expect_that(bit condition, string what);
        if (!condition) begin
            failures++;
            case_failures++;
            if (case_failures <= MAX_REPORTS)
                $display("FAIL %s: %s (cycle %0d, %0.1f ns)", case_name, what, cycle, $realtime / 1000.0);
        end
    endtask

    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case();
        if (case_failures != 0)
            failed_cases.push_back(case_name);
        $display("case %-28s %s", case_name, case_failures == 0 ? "passed" : "FAILED");
    endtask

    // gating rules that hold at every instant
    // an asynchronous reset closes the gate without waiting for an oscillator
    // edge, so the rules are not applied within two cycles of a reset
    int reset_cycle = 0;

    always @(negedge clk_ref)
        if (!rst_n)
            reset_cycle = cycle;

    always @(band or trim or p)
        if (pll_params::loaded && rst_n)
            expect_that(gate !== 1'b1, "band, trim and p move only while the gate is closed");

    always @(negedge clk_ref) begin
        if (cycle > reset_cycle + 2 && cycle < HISTORY) begin
            expect_that(!out_en || lock, "out_en only with lock");
            expect_that(!(out_en && clear), "clear is low while out_en is high");
            if (clear && !hist_clear[cycle - 1])
                expect_that(!hist_out_en[cycle - 1], "clear rises a cycle after out_en falls");
        end
    end

    // stimulus helpers
    function automatic int distance(int count);
        return count >= TARGET ? count - TARGET : TARGET - count;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int window_count(int last, int first);
        return int'(8'(hist_count[last] - hist_count[first]));
    endfunction

    function automatic real expected_count(int trim_code, int band_code, int n, int window);
        return window * pll_params::oscillator_hz(pll_params::vmid_v, trim_code, band_code, temp_c)
             / (n * pll_params::f_ref_hz);
    endfunction

    task automatic wait_cycles(int count);
        repeat (count) @(negedge clk_ref);
    endtask

    task automatic wait_until_cycle(int target_cycle);
        while (cycle < target_cycle)
            @(negedge clk_ref);
    endtask

    // returns the rising edge that samples the write
    task automatic write_register(input logic address, input logic [7:0] data, output int sampled);
        @(negedge clk_ref);
        wr_en   = 1'b1;
        addr    = address;
        wdata   = data;
        sampled = cycle + 1;
        @(negedge clk_ref);
        wr_en = 1'b0;
        addr  = 1'b0;
        wdata = 8'd0;
    endtask

    int n_now = 16;

    task automatic write_n(input int n, output int sampled);
        write_register(1'b0, 8'(n), sampled);
        if (n >= 16 && n <= 30 && n % 2 == 0)
            n_now = n;
    endtask

    task automatic write_start(input bit override, input int band_request, output int sampled);
        write_register(1'b1, {4'(band_request), 2'b00, override, 1'b1}, sampled);
    endtask

    // waits out the first trim search's hold, so a start after it runs at once
    task automatic apply_reset();
        ref_running = 1'b1;
        @(negedge clk_ref);
        rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;
        n_now = 16;
        wait_cycles(TRIM_HOLD_CYCLES);
    endtask

    // sequence checks, read from the history once the cycles are past
    task automatic check_steady(int first, int last, int band_code, int trim_code, int p_code,
                                string what);
        bit steady;
        steady = 1'b1;
        for (int c = first; c <= last; c++)
            steady &= hist_band[c] == 4'(band_code) && hist_trim[c] == 4'(trim_code)
                   && hist_p[c] == 3'(p_code) && hist_preset[c] && !hist_pump[c]
                   && !hist_out_en[c] && hist_clear[c] && !hist_lock[c];
        expect_that(steady, $sformatf("%s holds band %0d, trim %0d, p %0d with preset on and the gate closed",
                                      what, band_code, trim_code, p_code));
    endtask

    task automatic check_count(int count, real expected, string what);
        expect_that(magnitude(count - expected) < 1.5,
                    $sformatf("%s counted %0d, the model gives %0.2f", what, count, expected));
    endtask

    // preset from edge `first`, for PRESET_CYCLES cycles
    task automatic check_preset(int first);
        bit held;
        held = 1'b1;
        for (int c = first; c < first + PRESET_CYCLES; c++)
            held &= hist_preset[c] && !hist_pump[c] && !hist_out_en[c] && hist_clear[c];
        expect_that(held, "preset held 10 cycles with the pump off and the gate closed");
    endtask

    task automatic check_trim_search(input int first, output int chosen);
        int test;
        int search_bit;
        int count;
        int best;
        int best_distance;
        int base;

        test = 8;
        search_bit = 8;
        best = 0;
        best_distance = 1000;
        for (int step = 0; step < 4; step++) begin
            base = first + step * TRIM_STEP_CYCLES;
            check_steady(base, base + TRIM_STEP_CYCLES - 1, 15, test, 0, $sformatf("trim step %0d", step));
            count = window_count(base + 19, base + 3);
            check_count(count, expected_count(test, 15, 16, 16), $sformatf("trim %0d", test));
            if (distance(count) < best_distance || (distance(count) == best_distance && test < best)) begin
                best = test;
                best_distance = distance(count);
            end
            if (count >= TARGET)
                test = test & ~search_bit;
            search_bit = search_bit >> 1;
            test = test | search_bit;
        end
        chosen = best;
        expect_that(hist_trim[first + 80] == 4'(best),
                    $sformatf("trim %0d kept, the counted code nearest 32 is %0d", hist_trim[first + 80], best));
    endtask

    // returns the cycle in which the band search has ended
    task automatic check_band_search(input int first, input int n, input int trim_code,
                                     output int chosen, output int final_count, output int done);
        int  test;
        int  search_bit;
        int  count;
        int  window;
        int  target;
        int  base;
        int  known_band;
        int  known_count;
        int  other;
        bit  other_exists;
        real best_model;
        real chosen_model;

        test = 8;
        search_bit = 8;
        base = first;
        known_band = 0;
        known_count = 0;
        other = 0;
        other_exists = 1'b0;
        for (int step = 0; step < 4; step++) begin
            window = step < 3 ? 16 : 32;
            target = step < 3 ? 16 : 32;
            check_steady(base, base + 3 + window, test, trim_code, n / 2 - 8, $sformatf("band step %0d", step));
            count = window_count(base + 3 + window, base + 3);
            check_count(count, expected_count(trim_code, test, n, window), $sformatf("band %0d", test));
            if (step < 3) begin
                if (count >= target)
                    test = test & ~search_bit;
                search_bit = search_bit >> 1;
                test = test | search_bit;
            end else begin
                known_band = test;
                known_count = count;
                if (count < TARGET) begin
                    other = test + 1;
                    other_exists = test != 15;
                end else begin
                    other = test & ~1;
                    other_exists = 1'b1;
                end
            end
            base += 4 + window;
        end

        chosen = known_band;
        final_count = known_count;
        if (other_exists) begin
            check_steady(base, base + 35, other, trim_code, n / 2 - 8, "fifth count");
            count = window_count(base + 35, base + 3);
            check_count(count, expected_count(trim_code, other, n, 32), $sformatf("band %0d", other));
            if (distance(count) < distance(known_count)
                || (distance(count) == distance(known_count) && other < known_band)) begin
                chosen = other;
                final_count = count;
            end
            base += 36;
        end
        done = base;

        expect_that(hist_band[done] == 4'(chosen),
                    $sformatf("band %0d kept, the counted band nearer 32 is %0d", hist_band[done], chosen));

        // against the model: the settling budget allows a start 8.1% off
        // (2.6 counts) wherever some band lies within one count of the target
        best_model = 1.0e9;
        for (int code = 0; code < 16; code++)
            if (magnitude(expected_count(trim_code, code, n, 32) - TARGET) < best_model)
                best_model = magnitude(expected_count(trim_code, code, n, 32) - TARGET);
        chosen_model = magnitude(expected_count(trim_code, chosen, n, 32) - TARGET);
        if (best_model <= 1.0) begin
            expect_that(chosen_model <= 0.081 * TARGET,
                        $sformatf("band %0d is %0.2f counts off at V_mid, the nearest band %0.2f",
                                  chosen, chosen_model, best_model));
            if (chosen_model > worst_start) begin
                worst_start = chosen_model;
                worst_start_n = n;
                worst_start_nearest = best_model;
            end
        end
    endtask

    // after the band search: loop closed, or cal_failed with the gate closed
    task automatic check_search_end(int done, int final_count);
        if (distance(final_count) > 3) begin
            expect_that(hist_cal[done] && !hist_pump[done] && !hist_preset[done] && !hist_out_en[done]
                        && hist_clear[done],
                        "a final count more than 3 off raises cal_failed and leaves the loop open");
        end else begin
            expect_that(hist_pump[done] && !hist_preset[done] && !hist_pump[done - 1] && !hist_out_en[done],
                        "preset released and pump on at the end of the search");
        end
    endtask

    // lock within 600 cycles of closing, with the lock rule and the gate
    task automatic check_lock(input int closed, input int n, output int locked_at);
        int  windows;
        int  last_boundary;
        int  count;
        bit  good;
        bit  phase_held;

        wait_until_cycle(closed + LOCK_TIMEOUT_CYCLES + 4);
        locked_at = 0;
        for (int c = closed; c <= closed + LOCK_TIMEOUT_CYCLES + 2 && locked_at == 0; c++)
            if (hist_lock[c])
                locked_at = c;
        expect_that(locked_at != 0 && locked_at <= closed + LOCK_TIMEOUT_CYCLES,
                    $sformatf("lock declared within 6 us of closing the loop at N = %0d", n));
        if (locked_at == 0)
            return;

        expect_that(hist_out_en[locked_at] && !hist_clear[locked_at] && !hist_out_en[locked_at - 1],
                    "out_en rises and clear falls with lock");
        expect_that(hist_pump[locked_at] && !hist_cal[locked_at], "loop closed and cal_failed low at lock");

        // four windows of 32 cycles within 1 of 32, counted from the loop closing
        windows = (locked_at - 2 - closed) / 32;
        expect_that(windows >= 4, $sformatf("lock after %0d counted windows", windows));
        good = 1'b1;
        for (int window = windows; window > windows - 4 && window > 0; window--) begin
            last_boundary = closed + 32 * window;
            count = window_count(last_boundary, last_boundary - 32);
            good &= count >= TARGET - 1 && count <= TARGET + 1;
        end
        expect_that(good, "the four windows before lock count within 1 of 32");

        phase_held = 1'b1;
        for (int c = locked_at - 64; c <= locked_at - 4; c++)
            phase_held &= hist_phase_ok[c];
        expect_that(phase_held, "phase_ok held for 64 cycles before lock");
    endtask

    // lock holds with the gate open and the output at N times the reference
    task automatic check_hold(int locked_at, int n, int hold_cycles);
        bit held;
        int edges;

        wait_until_cycle(locked_at + hold_cycles + 2);
        held = 1'b1;
        for (int c = locked_at; c <= locked_at + hold_cycles; c++)
            held &= hist_lock[c] && hist_out_en[c] && !hist_loss[c] && !hist_cal[c] && hist_pump[c];
        expect_that(held, $sformatf("lock held for %0d cycles with no loss of lock", hold_cycles));
        edges = hist_output_edges[locked_at + hold_cycles] - hist_output_edges[locked_at + hold_cycles - 100];
        expect_that(edges >= 100 * n - 1 && edges <= 100 * n + 1,
                    $sformatf("%0d output edges in 100 cycles at N = %0d", edges, n));
        expect_that(hist_gate[locked_at + 2], "gate open after lock");
    endtask

    // the gate closes at the write of N, clear follows, the preset and the band search follow
    task automatic check_closing(int written, bit was_locked);
        if (was_locked) begin
            expect_that(hist_out_en[written] && hist_lock[written], "locked when N is written");
            expect_that(!hist_out_en[written + 1] && !hist_clear[written + 1] && hist_clear[written + 2],
                        "out_en falls a cycle before clear rises");
            expect_that(!hist_gate[written + 1], "gate closed a cycle after the write");
        end
        expect_that(!hist_lock[written + 1] && !hist_loss[written + 1] && !hist_cal[written + 1]
                    && !hist_pump[written + 1], "flags cleared and pump off after the write");
        check_preset(written + 2);
    endtask

    // start from reset: trim search, band search or override, lock
    int trim_chosen = 8;

    task automatic start_and_lock(input int n, input bit override, input int band_request,
                                  output int locked_at);
        int written;
        int started;
        int chosen;
        int final_count;
        int done;

        apply_reset();
        write_n(n, written);
        write_start(override, band_request, started);
        wait_until_cycle(started + 2 + PRESET_CYCLES + 80 + 140);
        check_closing(started, 1'b0);
        check_trim_search(started + 12, trim_chosen);
        if (override) begin
            done = started + 12 + 80;
            expect_that(hist_band[done] == 4'(band_request) && hist_pump[done] && !hist_preset[done],
                        "override skips the band search and closes the loop on the written band");
        end else begin
            check_band_search(started + 12 + 80, n, trim_chosen, chosen, final_count, done);
            check_search_end(done, final_count);
        end
        check_lock(done, n, locked_at);
    endtask

    // closing, trim search, band search and lock after a start from idle
    task automatic check_start_to_lock(input int started, input int n, output int locked_at);
        int chosen;
        int final_count;
        int done;

        check_closing(started, 1'b0);
        check_trim_search(started + 12, trim_chosen);
        check_band_search(started + 12 + 80, n, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, n, locked_at);
    endtask

    // write of N after a start: closing, preset, band search, lock
    task automatic change_and_lock(input int n, output int locked_at);
        int written;
        int chosen;
        int final_count;
        int done;
        bit was_locked;

        was_locked = lock;
        write_n(n, written);
        wait_until_cycle(written + 12 + 140);
        check_closing(written, was_locked);
        check_band_search(written + 12, n, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        expect_that(hist_trim[done] == 4'(trim_chosen), "trim kept through a change of N");
        check_lock(done, n, locked_at);
    endtask

    function automatic int nearest_band(int n);
        int  best;
        real best_error;
        best = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 16; code++)
            if (magnitude(expected_count(trim_chosen, code, n, 32) - TARGET) < best_error) begin
                best = code;
                best_error = magnitude(expected_count(trim_chosen, code, n, 32) - TARGET);
            end
        return best;
    endfunction

    // cases
    task automatic case_reset();
        bit at_reset;
        bit bypass_right;
        int released;

        begin_case("reset");
        ref_running = 1'b1;
        rst_n = 1'b0;
        wait_cycles(6);
        rst_n = 1'b1;
        released = cycle;
        wait_cycles(100);
        bypass_right = 1'b1;
        for (int c = 2; c < cycle; c++)
            bypass_right &= hist_bypass[c] == (c < released + BYPASS_CYCLES);
        expect_that(bypass_right, "coarse_bypass high through reset and until 88 edges after the release");
        at_reset = 1'b1;
        for (int c = 2; c < cycle; c++)
            at_reset &= hist_band[c] == 4'd8 && hist_trim[c] == 4'd8 && hist_p[c] == 3'd0
                     && hist_preset[c] && hist_clear[c] && !hist_pump[c] && !hist_out_en[c]
                     && !hist_lock[c] && !hist_loss[c] && !hist_cal[c] && !hist_gate[c];
        expect_that(at_reset, "outputs hold their reset values through reset and release");
        end_case();
    endtask

    task automatic case_refused_idle(int value);
        int written;

        begin_case($sformatf("refused_n%0d", value));
        apply_reset();
        write_n(value, written);
        wait_until_cycle(written + 20);
        expect_that(!hist_cal[written], "cal_failed low before the write");
        expect_that(hist_cal[written + 1] && hist_cal[written + 18], "refused N raises cal_failed");
        expect_that(hist_p[written + 18] == 3'd0, "refused N leaves N at 16");
        end_case();
    endtask

    task automatic case_refused_locked(int value);
        int  written;
        bit  kept;

        begin_case($sformatf("refused_n%0d_locked", value));
        write_n(value, written);
        wait_until_cycle(written + 60);
        expect_that(!hist_cal[written], "cal_failed low before the write");
        kept = 1'b1;
        for (int c = written; c <= written + 58; c++)
            kept &= hist_lock[c] && hist_out_en[c] && hist_pump[c] && hist_p[c] == hist_p[written]
                 && hist_band[c] == hist_band[written];
        expect_that(kept, "refused N leaves N, band and lock as they were");
        expect_that(hist_cal[written + 1] && hist_cal[written + 58], "refused N raises cal_failed");
        end_case();
    endtask

    task automatic case_start(int n, int hold_cycles);
        int locked_at;

        begin_case($sformatf("start_lock_n%0d", n));
        start_and_lock(n, 1'b0, 0, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, n, hold_cycles);
        end_case();
    endtask

    task automatic case_change_locked(int n);
        int locked_at;

        begin_case($sformatf("change_locked_n%0d", n));
        expect_that(lock, "locked before the change");
        change_and_lock(n, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, n, 200);
        end_case();
    endtask

    task automatic case_change_during_trim();
        int written;
        int started;
        int changed;
        int locked_at;

        begin_case("change_during_trim");
        apply_reset();
        write_n(16, written);
        write_start(1'b0, 0, started);
        wait_until_cycle(started + 12 + 45);
        write_n(30, changed);
        wait_until_cycle(started + 12 + 80 + 140);
        check_start_to_lock(started, 30, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, 30, 100);
        end_case();
    endtask

    task automatic case_change_during_band_search();
        int first;
        int changed;
        int chosen;
        int final_count;
        int done;
        int locked_at;
        bit held;

        begin_case("change_during_band_search");
        expect_that(lock, "locked before the change");
        write_n(20, first);
        wait_until_cycle(first + 12 + 50);
        write_n(26, changed);
        wait_until_cycle(changed + 12 + 140);
        held = 1'b1;
        for (int c = first + 2; c <= changed + 11; c++)
            held &= hist_preset[c] && !hist_out_en[c] && !hist_pump[c];
        expect_that(held, "preset held and gate closed from the first write to the restarted search");
        check_preset(changed + 2);
        expect_that(hist_band[changed + 2] == 4'd8 && hist_p[changed + 2] == 3'd5,
                    "search restarted at band 8 with the new N");
        check_band_search(changed + 12, 26, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, 26, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, 26, 100);
        end_case();
    endtask

    task automatic case_change_during_acquisition();
        int first;
        int changed;
        int closed;
        int chosen;
        int final_count;
        int done;
        int locked_at;

        begin_case("change_during_acquisition");
        expect_that(lock, "locked before the change");
        write_n(18, first);
        wait_until_cycle(first + 12 + 132);
        closed = 0;
        while (closed == 0 && cycle < first + 400) begin
            @(negedge clk_ref);
            if (pump_en)
                closed = cycle;
        end
        expect_that(closed != 0, "loop closed after the first search");
        wait_cycles(30);
        expect_that(!lock && pump_en, "still acquiring when N is written again");
        write_n(22, changed);
        wait_until_cycle(changed + 12 + 140);
        expect_that(hist_pump[changed] && !hist_pump[changed + 1], "pump off a cycle after the write");
        check_closing(changed, 1'b0);
        check_band_search(changed + 12, 22, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, 22, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, 22, 100);
        end_case();
    endtask

    task automatic case_stopped_reference();
        real vctrl_stop;
        bit  flags_right;
        bit  only_fell;
        bit  gate_closed;
        int  resumed;
        int  first_preset;
        int  chosen;
        int  final_count;
        int  done;
        int  locked_at;

        begin_case("stopped_reference");
        expect_that(lock, "locked before the reference stops");
        @(negedge clk_ref);
        ref_running = 1'b0;
        vctrl_stop = vctrl;

        // 200 ns for the watchdog, then 1.8 us with the flags checked every 10 ns
        only_fell = 1'b1;
        repeat (20) begin
            #10000;
            only_fell &= vctrl <= vctrl_stop + 1.0e-3;
        end
        expect_that(only_fell, "control voltage only falls until the watchdog fires");
        flags_right = 1'b1;
        gate_closed = 1'b1;
        repeat (180) begin
            #10000;
            flags_right &= !lock && loss_of_lock && !out_en && !pump_en;
            gate_closed &= !gate;
        end
        expect_that(flags_right, "lock low, loss_of_lock high, out_en and pump_en low while stopped");
        expect_that(gate_closed, "gate closed while stopped");
        expect_that(clk_ref == 1'b0, "reference stopped");

        // restart
        resumed = cycle + 1;
        ref_running = 1'b1;
        wait_cycles(40);
        first_preset = 0;
        for (int c = resumed; c < resumed + 30 && first_preset == 0; c++)
            if (hist_preset[c])
                first_preset = c;
        expect_that(first_preset != 0 && first_preset <= resumed + 20,
                    "acquisition restarts within 20 cycles of the reference returning");
        if (first_preset == 0) begin
            end_case();
            return;
        end
        wait_until_cycle(first_preset + 10 + 140);
        check_preset(first_preset);
        check_band_search(first_preset + 10, n_now, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, n_now, locked_at);
        if (locked_at != 0) begin
            gate_closed = 1'b1;
            for (int c = resumed; c < locked_at; c++)
                gate_closed &= !hist_out_en[c] && !hist_gate[c] && hist_loss[c];
            expect_that(gate_closed, "gate closed and loss_of_lock held until relock");
            expect_that(hist_loss[locked_at + 10], "loss_of_lock still set after relock");
        end
        end_case();
    endtask

    task automatic case_override();
        int locked_at;
        int request;
        int written;
        int done;

        begin_case("override_band");
        request = nearest_band(26);
        start_and_lock(26, 1'b1, request, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, 26, 100);
        expect_that(hist_band[locked_at] == 4'(request), "band readback is the written band");

        // a write of N keeps the written band and skips the search
        write_n(28, written);
        wait_until_cycle(written + 20);
        check_closing(written, 1'b1);
        done = written + 12;
        expect_that(hist_band[done] == 4'(request) && hist_pump[done] && !hist_preset[done]
                    && !hist_pump[done - 1], "override closes the loop after the preset");
        check_lock(done, 28, locked_at);

        // override off again, without a start
        write_register(1'b1, 8'd0, written);
        end_case();
    endtask

    task automatic case_loss_of_lock();
        int  disturbed;
        int  lost_at;
        int  relocked;
        real scale;

        begin_case("loss_of_lock");
        expect_that(lock, "locked before the disturbance");
        scale = pll_params::vco_scale_hz;
        @(negedge clk_ref);
        pll_params::vco_scale_hz = 1.1 * scale;
        disturbed = cycle;
        wait_until_cycle(disturbed + 200);
        lost_at = 0;
        for (int c = disturbed; c < disturbed + 200 && lost_at == 0; c++)
            if (!hist_lock[c])
                lost_at = c;
        expect_that(lost_at != 0, "a 10% step of the oscillator loses lock");
        if (lost_at != 0) begin
            expect_that(hist_loss[lost_at] && !hist_out_en[lost_at] && !hist_clear[lost_at]
                        && hist_clear[lost_at + 1] && hist_pump[lost_at],
                        "loss_of_lock with the gate closing, clear a cycle later, loop still closed");
            wait_until_cycle(lost_at + LOCK_TIMEOUT_CYCLES + 4);
            relocked = 0;
            for (int c = lost_at; c < lost_at + LOCK_TIMEOUT_CYCLES && relocked == 0; c++)
                if (hist_lock[c])
                    relocked = c;
            expect_that(relocked != 0, "lock declared again");
            if (relocked != 0)
                expect_that(hist_loss[relocked] && hist_out_en[relocked], "loss_of_lock still set at relock");
        end
        pll_params::vco_scale_hz = scale;
        end_case();
    endtask

    task automatic case_unreachable_band();
        int  written;
        int  chosen;
        int  final_count;
        int  done;
        int  failed_at;
        int  locked_at;
        bit  closed;
        real scale;

        begin_case("unreachable_band");
        expect_that(lock, "locked before the change");
        scale = pll_params::vco_scale_hz;

        // band 15 tops out 2% below N = 30 where the pump runs out of compliance,
        // and either the search or the time-out must fail it
        pll_params::vco_scale_hz = scale * 0.98 * 3.0e9
                                 / pll_params::oscillator_hz(pll_params::pump_v_max_v, trim_chosen, 15, temp_c);
        write_n(30, written);
        wait_until_cycle(written + 12 + 132 + LOCK_TIMEOUT_CYCLES + 110);
        check_closing(written, 1'b1);
        check_band_search(written + 12, 30, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        failed_at = distance(final_count) > 3 ? done : done + LOCK_TIMEOUT_CYCLES;
        $display("unreachable_band: band %0d counted %0d, cal_failed %0d cycles after the search",
                 chosen, final_count, failed_at - done);
        closed = 1'b1;
        for (int c = done; c < failed_at + 100; c++)
            closed &= !hist_lock[c] && !hist_out_en[c] && !hist_gate[c] && hist_cal[c] == (c >= failed_at);
        expect_that(closed, "no lock, the gate closed, cal_failed from the search or the time-out on");
        expect_that(!hist_pump[failed_at] && hist_clear[failed_at], "pump off and clear held at cal_failed");

        // a write of N in cal_failed restarts the sequence
        pll_params::vco_scale_hz = scale;
        change_and_lock(16, locked_at);
        end_case();
    endtask

    task automatic case_unreachable_timeout();
        int  written;
        int  chosen;
        int  final_count;
        int  done;
        int  locked_at;
        bit  never;
        real scale;
        real v_max;

        begin_case("unreachable_timeout");
        expect_that(lock, "locked before the change");
        scale = pll_params::vco_scale_hz;
        v_max = pll_params::pump_v_max_v;

        // band 15 counts 29.5 at V_mid, which passes the search, and the pump
        // cannot take the control voltage above 0.62 V
        pll_params::vco_scale_hz = scale * 29.5 / expected_count(trim_chosen, 15, 30, 32);
        pll_params::pump_v_max_v = 0.62;
        write_n(30, written);
        wait_until_cycle(written + 12 + 132 + LOCK_TIMEOUT_CYCLES + 100);
        check_closing(written, 1'b1);
        check_band_search(written + 12, 30, trim_chosen, chosen, final_count, done);
        expect_that(chosen == 15 && distance(final_count) <= 3, "band 15 passes the search");
        check_search_end(done, final_count);
        never = 1'b1;
        for (int c = done; c < done + LOCK_TIMEOUT_CYCLES; c++)
            never &= !hist_lock[c] && !hist_out_en[c] && !hist_cal[c] && hist_pump[c];
        expect_that(never, "no lock and no cal_failed before the time-out");
        expect_that(hist_cal[done + LOCK_TIMEOUT_CYCLES] && !hist_pump[done + LOCK_TIMEOUT_CYCLES]
                    && !hist_out_en[done + LOCK_TIMEOUT_CYCLES] && !hist_lock[done + LOCK_TIMEOUT_CYCLES]
                    && hist_clear[done + LOCK_TIMEOUT_CYCLES],
                    "cal_failed 6 us after the loop closed, gate closed, pump off");

        pll_params::vco_scale_hz = scale;
        pll_params::pump_v_max_v = v_max;
        change_and_lock(16, locked_at);
        end_case();
    endtask

    task automatic case_start_while_locked();
        int started;
        int chosen;
        int final_count;
        int done;
        int locked_at;

        begin_case("start_while_locked");
        expect_that(lock, "locked before the start");
        write_start(1'b0, 0, started);
        wait_until_cycle(started + 12 + 80 + 140);
        check_closing(started, 1'b1);
        check_trim_search(started + 12, trim_chosen);
        check_band_search(started + 12 + 80, n_now, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, n_now, locked_at);
        end_case();
    endtask

    task automatic case_stopped_reference_in_trim();
        int  written;
        int  started;
        int  resumed;
        int  first_preset;
        int  chosen;
        int  final_count;
        int  done;
        int  locked_at;
        bit  flags_right;

        begin_case("stopped_reference_in_trim");
        apply_reset();
        write_n(24, written);
        write_start(1'b0, 0, started);
        wait_until_cycle(started + 12 + 25);
        ref_running = 1'b0;
        #200000;
        flags_right = 1'b1;
        repeat (30) begin
            #10000;
            flags_right &= !lock && loss_of_lock && !out_en && !pump_en && !gate;
        end
        expect_that(flags_right, "lock low, loss_of_lock high, gate closed and pump off while stopped");

        // the trim search starts again from its preset, which sets trim 8
        resumed = cycle + 1;
        ref_running = 1'b1;
        wait_cycles(40);
        first_preset = 0;
        for (int c = resumed; c < resumed + 30 && first_preset == 0; c++)
            if (hist_trim[c] == 4'd8)
                first_preset = c;
        expect_that(first_preset != 0 && first_preset <= resumed + 20,
                    "trim search restarts within 20 cycles of the reference returning");
        if (first_preset == 0) begin
            end_case();
            return;
        end
        wait_until_cycle(first_preset + 10 + 80 + 140);
        check_preset(first_preset);
        check_trim_search(first_preset + 10, trim_chosen);
        check_band_search(first_preset + 10 + 80, 24, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, 24, locked_at);
        if (locked_at != 0)
            expect_that(hist_loss[locked_at + 10], "loss_of_lock still set after lock");
        end_case();
    endtask

    // the reference stops before the first start, and the start is sampled on
    // the edge where the watchdog flag clears in the reference domain
    task automatic case_start_on_resume();
        int  written;
        int  started;
        int  resumed;
        int  locked_at;
        bit  flags_right;
        bit  found;

        begin_case("start_on_resume");
        apply_reset();
        write_n(22, written);
        wait_cycles(10);
        @(negedge clk_ref);
        ref_running = 1'b0;
        #300000;
        flags_right = 1'b1;
        repeat (10) begin
            #10000;
            flags_right &= loss_of_lock && !lock && !pump_en && !out_en;
        end
        expect_that(flags_right, "watchdog flag up while the reference is stopped");

        // the write is driven in the cycle after the synchroniser's first flop
        // has cleared, so the edge that samples it also clears the flag
        resumed = cycle + 1;
        ref_running = 1'b1;
        found = 1'b0;
        while (!found && cycle < resumed + 40) begin
            @(negedge clk_ref);
            found = dut.watchdog.stopped_ref && !dut.watchdog.stopped_meta;
        end
        expect_that(found, "the watchdog flag clears within 40 cycles of the reference returning");
        if (!found) begin
            end_case();
            return;
        end
        wr_en   = 1'b1;
        addr    = 1'b1;
        wdata   = 8'd1;
        started = cycle + 1;
        @(negedge clk_ref);
        wr_en = 1'b0;
        addr  = 1'b0;
        wdata = 8'd0;
        expect_that(!dut.watchdog.stopped_ref, "the flag cleared on the edge that sampled the start");

        wait_until_cycle(started + 12 + 80 + 140);
        check_start_to_lock(started, 22, locked_at);
        if (locked_at != 0)
            check_hold(locked_at, 22, 100);
        end_case();
    endtask

    // a start sampled on the first edge out of reset waits for the coarse filter
    task automatic case_start_first_cycle();
        int released;
        int started;
        int chosen;
        int final_count;
        int done;
        int locked_at;
        int fell;
        bit bypass_held;

        begin_case("start_first_cycle");
        ref_running = 1'b1;
        @(negedge clk_ref);
        rst_n = 1'b0;
        wait_cycles(4);
        rst_n = 1'b1;
        released = cycle;
        n_now = 16;

        // the reset synchroniser holds the register port through two edges
        wait_cycles(1);
        write_start(1'b0, 0, started);
        expect_that(started == released + 3, "start sampled on the third edge after the release");
        wait_until_cycle(released + TRIM_HOLD_CYCLES + 80 + 140);

        bypass_held = 1'b1;
        for (int c = released - 3; c <= released; c++)
            bypass_held &= hist_bypass[c];
        expect_that(bypass_held, "coarse_bypass high while reset is asserted");
        fell = 0;
        for (int c = released; c < released + 2 * TRIM_HOLD_CYCLES && fell == 0; c++)
            if (!hist_bypass[c])
                fell = c;
        expect_that(fell == released + BYPASS_CYCLES,
                    $sformatf("coarse_bypass falls on edge %0d after the release", fell - released));

        check_closing(started, 1'b0);
        check_steady(started + 2, released + TRIM_HOLD_CYCLES - 1, 15, 8, 0, "start-up hold");
        expect_that(hist_trim[released + TRIM_HOLD_CYCLES + 19] == 4'd8
                    && hist_trim[released + TRIM_HOLD_CYCLES + 20] != 4'd8,
                    "first trim step ends 20 cycles after edge 104, so the search started there");
        check_trim_search(released + TRIM_HOLD_CYCLES, trim_chosen);
        check_band_search(released + TRIM_HOLD_CYCLES + 80, 16, trim_chosen, chosen, final_count, done);
        check_search_end(done, final_count);
        check_lock(done, 16, locked_at);
        if (locked_at != 0) begin
            check_hold(locked_at, 16, 100);
            bypass_held = 1'b0;
            for (int c = fell; c <= locked_at + 100; c++)
                bypass_held |= hist_bypass[c];
            expect_that(!bypass_held, "coarse_bypass stays low after it falls");
        end
        end_case();
    endtask

    initial begin
        int locked_at;

        load_nominal_parameters();

        case_reset();
        case_refused_idle(14);
        case_refused_idle(32);
        case_start(16, 1000);
        case_refused_locked(17);
        for (int n = 18; n <= 30; n += 2)
            case_change_locked(n);
        case_change_locked(16);
        case_start(30, 1000);
        case_change_during_trim();
        case_change_during_band_search();
        case_change_during_acquisition();
        case_stopped_reference();
        case_start_while_locked();
        case_loss_of_lock();
        case_override();
        case_unreachable_band();
        case_unreachable_timeout();
        case_stopped_reference_in_trim();
        case_start_on_resume();
        case_start_first_cycle();

        if (failed_cases.size() != 0) begin
            $write("failed cases:");
            foreach (failed_cases[k])
                $write(" %s", failed_cases[k]);
            $write("\n");
        end
        $display("widest band start: %0.1f%% from the target at N %0d, where the nearest band is %0.1f%% off",
                 100.0 * worst_start / TARGET, worst_start_n, 100.0 * worst_start_nearest / TARGET);
        $display("cycles = %0d", cycle);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
