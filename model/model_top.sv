`timescale 1ps / 1fs

module model_top;

    // logic side
    logic       clk_ref;
    logic       clk_div;
    logic       rst_n;
    logic       phase_ok;
    logic       wr_en;
    logic       addr;
    logic [7:0] wdata;
    logic [3:0] band;
    logic [3:0] trim;
    logic [3:0] osc_trim;      // the trim the oscillator runs at: the logic's, or one that a script forces
    logic [2:0] p;
    logic       preset;
    logic       pump_en;
    logic       out_en;
    logic       clear;
    logic       lock;
    logic       loss_of_lock;
    logic       cal_failed;
    logic       coarse_bypass;

    // analog side
    logic clk_out;
    logic osc;
    logic gate;
    real  vctrl;
    real  phase_error_s;
    real  error_ref_time_s;
    logic error_strobe;
    real  temp_c;

    pll_logic logic_top (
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
        .trim             (osc_trim),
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
        .osc              (osc),
        .gate             (gate),
        .vctrl            (vctrl),
        .phase_error_s    (phase_error_s),
        .error_ref_time_s (error_ref_time_s),
        .error_strobe     (error_strobe)
    );

    int    log_fd;
    bit    logging;
    string case_name;
    int    case_count;
    int    failures;
    int    case_failures;
    bit    band_forced;
    bit    trim_forced;
    logic [3:0] forced_trim;

    // a transistor run that holds its codes is compared with the model at the same trim, whatever the
    // logic's search in the model ended on
    assign osc_trim = trim_forced ? forced_trim : trim;

    task automatic fail(string what);
        failures++;
        case_failures++;
        $display("assertion %s %s at %0.3f ns", case_name, what, $realtime * 1.0e-3);
        if (log_fd != 0)
            $fdisplay(log_fd, "a %0.3f %s %s", $realtime, case_name, what);
    endtask

    // reference with phase modulation, steps and stops
    localparam int MAX_TONES = 32;
    real tone_hz [MAX_TONES];
    real tone_amp_s [MAX_TONES];
    real tone_phase [MAX_TONES];
    int  tones;
    real ref_step_s;
    bit  ref_running;
    real ref_period_s;
    longint ref_cycle;
    real ref_stretch;
    real ref_anchor_s;

    function automatic real reference_offset_s(real ideal_s);
        real offset;
        offset = ref_step_s;
        if (ideal_s > ref_anchor_s)
            offset += ref_stretch * (ideal_s - ref_anchor_s);
        for (int k = 0; k < tones; k++)
            offset += tone_amp_s[k] * $sin(2.0 * 3.14159265358979 * tone_hz[k] * ideal_s + tone_phase[k]);
        return offset;
    endfunction

    initial begin
        real edge_s;
        real wait_s;
        clk_ref = 1'b0;
        wait (pll_params::loaded);
        ref_period_s = 1.0 / pll_params::f_ref_hz;
        ref_cycle = 1;
        forever begin
            if (!ref_running) begin
                wait (ref_running);
                ref_cycle = longint'(pll_params::seconds($realtime) / ref_period_s) + 1;
            end
            edge_s = ref_cycle * ref_period_s;
            edge_s += reference_offset_s(edge_s);
            wait_s = edge_s - pll_params::seconds($realtime);
            if (wait_s > 0.0)
                #(wait_s * 1.0e12);
            if (ref_running) begin
                clk_ref = 1'b1;
                #(0.5 * ref_period_s * 1.0e12);
                clk_ref = 1'b0;
            end
            ref_cycle++;
        end
    end

    // divided edges for the reference alignment
    real div_last_s;
    real div_period_s;

    always @(posedge clk_div) begin
        real now_s;
        now_s = pll_params::seconds($realtime);
        div_period_s = now_s - div_last_s;
        div_last_s = now_s;
    end

    // moves the reference so that its rising edge the given number of edges ahead trails the divided edge
    // nearest it by the given error, for a start that matches a transistor run; the divided period is the
    // last one, so the oscillator must run at a fixed frequency until that edge
    task automatic align_reference(real error_s, int edges);
        longint target;
        real edge_s;
        real div_s;

        // while the reference is low its next edge is already scheduled
        target = ref_cycle + edges - (clk_ref ? 0 : 1);
        if (target <= ref_cycle)
            $fatal(1, "ref_align needs an edge that is not scheduled yet");
        edge_s = target * ref_period_s + ref_step_s;
        div_s = div_last_s + $floor((edge_s + error_s - div_last_s) / div_period_s + 0.5) * div_period_s;
        ref_step_s = div_s - error_s - target * ref_period_s;
    endtask

    // error log, one line a reference cycle
    always @(error_strobe)
        if (logging)
            $fdisplay(log_fd, "e %0.4f %0.4f", error_ref_time_s * 1.0e12, phase_error_s * 1.0e12);

    // flag log line; shown_trim is the oscillator's trim, passed in because a forced code reaches osc_trim
    // only after the statement that forces it
    task automatic log_flags(logic [3:0] shown_trim);
        if (log_fd != 0)
            $fdisplay(log_fd, "f %0.3f lock %0d cal_failed %0d loss_of_lock %0d pump_en %0d out_en %0d band %0d trim %0d",
                      $realtime, lock, cal_failed, loss_of_lock, pump_en, out_en, band, shown_trim);
    endtask

    always @(lock or cal_failed or loss_of_lock or pump_en or out_en)
        log_flags(osc_trim);

    // optional trace of the control voltage and the oscillator
    bit tracing;
    initial tracing = $test$plusargs("trace");
    always @(posedge clk_ref)
        if (tracing && logging)
            $fdisplay(log_fd, "v %0.4f %0.6f %0.6e %0.6f %0.4e %0.6e %0.6f", $realtime, vctrl, analog.freq_hz,
                      analog.vcz, analog.comp_current_a, analog.unit_a, analog.coarse_settled);

    // coarse current when a trim search starts
    always @(posedge clk_ref)
        if (log_fd != 0 && logic_top.sequencer.state == logic_top.sequencer.PRESETTING
            && logic_top.sequencer.state_next == logic_top.sequencer.TRIM_SEARCH)
            $fdisplay(log_fd, "s %0.3f %0.6f", $realtime, analog.coarse_settled);

    // gating: every output edge needs lock, bar the one edge the retime flop lets through
    real lock_fall_s;

    initial lock_fall_s = -1.0;

    always @(negedge lock)
        lock_fall_s = pll_params::seconds($realtime);

    always @(posedge clk_out)
        if (!lock && pll_params::seconds($realtime) - lock_fall_s > 1.5 / analog.freq_hz)
            fail("output edge while gated");

    // a gate that moves while the clock is high cuts a pulse
    always @(gate)
        if (osc)
            fail("runt pulse, gate moved while the clock was high");

    // lock must mean a small error, allowing the detector its own latency
    localparam int LOCK_GRACE = 8;
    bit  lock_history [LOCK_GRACE];
    bit  error_history [LOCK_GRACE];
    int  history_index;

    always @(error_strobe) begin
        if (lock_history[history_index] && error_history[history_index] && lock)
            fail("lock held with the phase error beyond 1 ns");
        lock_history[history_index] = lock;
        error_history[history_index] = phase_error_s > 1.0e-9 || phase_error_s < -1.0e-9;
        history_index = (history_index + 1) % LOCK_GRACE;
    end

    // band choice when the loop closes after a search
    function automatic real band_error(int code, int n);
        real error;
        error = pll_params::oscillator_hz(pll_params::vmid_v, int'(osc_trim), code, temp_c)
              / (n * pll_params::f_ref_hz) - 1.0;
        return error < 0.0 ? -error : error;
    endfunction

    always @(posedge pump_en) begin
        int  n;
        real best;
        real chosen;
        if (!band_forced) begin
            n = 2 * (int'(p) + 8);
            best = 1.0e9;
            for (int code = 0; code < 16; code++)
                if (band_error(code, n) < best)
                    best = band_error(code, n);
            chosen = band_error(int'(band), n);
            if (log_fd != 0)
                $fdisplay(log_fd, "b %0.3f n %0d band %0d trim %0d error %0.5f best %0.5f",
                          $realtime, n, band, osc_trim, chosen, best);
            if (chosen > best + 2.0 / 32.0 + 0.005)
                fail($sformatf("band %0d chosen for N = %0d, %0.1f%% off against %0.1f%%",
                               band, n, 100.0 * chosen, 100.0 * best));
        end
    end

    // register port, driven away from the reference edge; the log takes the time wr_en rises
    task automatic write_register(logic address, logic [7:0] data);
        @(negedge clk_ref);
        wr_en = 1'b1;
        addr = address;
        wdata = data;
        if (log_fd != 0)
            $fdisplay(log_fd, "w %0.3f %0d %0d", $realtime, address, data);
        @(negedge clk_ref);
        wr_en = 1'b0;
    endtask

    task automatic wait_us(real us);
        #(us * 1.0e6);
    endtask

    function automatic int flag_value(string name);
        case (name)
            "lock":         return int'(lock);
            "cal_failed":   return int'(cal_failed);
            "loss_of_lock": return int'(loss_of_lock);
            "out_en":       return int'(out_en);
            "gate":         return int'(gate);
            "pump_en":      return int'(pump_en);
            "preset":       return int'(preset);
            default:        return -1;
        endcase
    endfunction

    task automatic expect_signal(string name, int value);
        int actual;
        actual = flag_value(name);
        if (actual < 0)
            $fatal(1, "unknown signal %s in the script", name);
        if (actual != value)
            fail($sformatf("%s is %0d, expected %0d", name, actual, value));
    endtask

    // runs the script written by model/runner.py
    task automatic run_script(string path);
        int    fd;
        int    fields;
        string command;
        string name;
        int    value;
        int    second;
        real   number;
        real   other;
        real   third;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open script %s", path);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s", command);
            if (fields != 1)
                break;
            case (command)
                "case": begin
                    void'($fscanf(fd, "%s", name));
                    if (case_count > 0)
                        $display("case %s failures %0d", case_name, case_failures);
                    case_name = name;
                    case_failures = 0;
                    case_count++;
                    if (log_fd != 0)
                        $fdisplay(log_fd, "c %0.3f %s", $realtime, name);
                end
                "reset": begin
                    rst_n = 1'b0;
                    wait_us(0.05);
                    rst_n = 1'b1;
                    wait_us(0.05);
                end
                "reset_start": begin
                    // released on a falling edge, so the write is sampled on the third rising
                    // edge, the first that the reset synchroniser lets through
                    void'($fscanf(fd, "%d %d", value, second));
                    band_forced = value != 0;
                    rst_n = 1'b0;
                    wait_us(0.05);
                    @(negedge clk_ref);
                    rst_n = 1'b1;
                    if (log_fd != 0)
                        $fdisplay(log_fd, "m %0.3f reset_release", $realtime);
                    @(negedge clk_ref);
                    write_register(1'b1, {4'(second), 2'b00, 1'(value), 1'b1});
                end
                "trim_force": begin
                    void'($fscanf(fd, "%d", value));
                    if (value < 0 || value > 15)
                        $fatal(1, "trim_force needs a code from 0 to 15, not %0d", value);
                    forced_trim = 4'(value);
                    trim_forced = 1'b1;
                    log_flags(forced_trim);
                end
                "wait_coarse":
                    while (analog.coarse_settled < 0.9999)
                        wait_us(0.01);
                "write_n": begin
                    void'($fscanf(fd, "%d", value));
                    write_register(1'b0, 8'(value));
                end
                "start": begin
                    void'($fscanf(fd, "%d %d", value, second));
                    band_forced = value != 0;
                    write_register(1'b1, {4'(second), 2'b00, 1'(value), 1'b1});
                end
                "wait_us": begin
                    void'($fscanf(fd, "%f", number));
                    wait_us(number);
                end
                "wait_lock": begin
                    void'($fscanf(fd, "%f", number));
                    fork
                        wait (lock);
                        wait_us(number);
                    join_any
                    disable fork;
                end
                "wait_flag": begin
                    void'($fscanf(fd, "%s %d %f", name, value, number));
                    third = 0.0;
                    while (flag_value(name) != value && third < number) begin
                        wait_us(0.001);
                        third += 0.001;
                    end
                end
                "temp": begin
                    void'($fscanf(fd, "%f", number));
                    temp_c = number;
                end
                "ramp": begin
                    void'($fscanf(fd, "%f %f", number, other));
                    third = temp_c;
                    for (int k = 1; k <= 1000; k++) begin
                        wait_us(other / 1000.0);
                        temp_c = third + (number - third) * k / 1000.0;
                    end
                end
                "ref_stop":
                    ref_running = 1'b0;
                "ref_run":
                    ref_running = 1'b1;
                "ref_step": begin
                    void'($fscanf(fd, "%f", number));
                    ref_step_s += number;
                end
                // the edge in wait or just sent keeps its time and the edges after it take the new period
                "ref_period": begin
                    void'($fscanf(fd, "%f", number));
                    ref_anchor_s = ref_cycle * ref_period_s;
                    ref_stretch = number / ref_period_s - 1.0;
                end
                "ref_align": begin
                    void'($fscanf(fd, "%f %d", number, value));
                    align_reference(number, value);
                end
                "tone": begin
                    void'($fscanf(fd, "%f %f %f", number, other, third));
                    if (tones == MAX_TONES)
                        $fatal(1, "too many tones");
                    tone_hz[tones] = number;
                    tone_amp_s[tones] = other;
                    tone_phase[tones] = third;
                    tones++;
                end
                "log": begin
                    void'($fscanf(fd, "%d", value));
                    logging = value != 0;
                end
                "mark": begin
                    void'($fscanf(fd, "%s", name));
                    if (log_fd != 0)
                        $fdisplay(log_fd, "m %0.3f %s", $realtime, name);
                end
                "expect": begin
                    void'($fscanf(fd, "%s %d", name, value));
                    expect_signal(name, value);
                end
                default:
                    $fatal(1, "unknown script command %s", command);
            endcase
        end
        $fclose(fd);
        if (case_count > 0)
            $display("case %s failures %0d", case_name, case_failures);
    endtask

    initial begin
        string params_path;
        string script_path;
        string log_path;
        int    seed;

        rst_n = 1'b0;
        wr_en = 1'b0;
        addr = 1'b0;
        wdata = '0;
        temp_c = 27.0;
        ref_running = 1'b1;
        case_name = "none";

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params= file");
        if (!$value$plusargs("script=%s", script_path))
            $fatal(1, "no +script= file");
        if ($value$plusargs("log=%s", log_path)) begin
            log_fd = $fopen(log_path, "w");
            if (log_fd == 0)
                $fatal(1, "cannot write %s", log_path);
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        // the seed sets where the oscillator starts within its cycle
        pll_params::vco_start_phase = (seed * 0.6180339887) - $floor(seed * 0.6180339887);
        pll_params::load(params_path);
        temp_c = pll_params::temp_fit_c;

        wait_us(0.05);
        rst_n = 1'b1;
        wait_us(0.05);
        run_script(script_path);

        $display("cases_run %0d", case_count);
        $display("assertion_failures %0d", failures);
        $display("sim_time_us %0.3f", $realtime * 1.0e-6);
        if (log_fd != 0)
            $fclose(log_fd);
        $finish;
    end

endmodule
