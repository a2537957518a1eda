`timescale 1ps / 1fs

module vco (
    input  real        vctrl,
    input  real        vctrl_slope,
    input  real        vctrl_time_s,
    input  logic [3:0] trim,
    input  logic [3:0] band,
    input  real        temp_c,
    input  logic       rst_n,
    input  logic       coarse_bypass,
    output logic       osc,
    output real        freq_hz,
    output real        unit_a,
    output real        coarse_settled
);

    real step_s;
    real phase;
    real threshold;
    real freq_last;
    real now_s;
    real delay_s;
    real interval_s;
    real release_s;
    real coarse_target;
    real coarse_tau_s;
    real delayed_a;
    real common_a;
    real second_a;
    real third_a;

    // unit current targets of the past steps, for the ring's dead time
    localparam int HISTORY = 8192;
    real history [HISTORY];
    longint written;

    // an edge is forked off, so the integration loop never waits for it
    task automatic schedule_edge(real delay_ps, logic level);
        fork
            begin
                #(delay_ps) osc = level;
            end
        join_none
    endtask

    // nothing flows until the bias has started, then the fine share at once and the coarse share through its filter
    function automatic real unit_target_a(real time_s);
        real v;
        v = vctrl + vctrl_slope * (time_s - vctrl_time_s);
        return coarse_target * pll_params::unit_current_a(v, coarse_settled);
    endfunction

    // target of delay_s ago, linear between the stored steps; before the first step the first target
    function automatic real delayed_target_a(real delay_s);
        real steps;
        longint whole;
        longint newer;
        longint older;
        real fraction;
        steps = delay_s / step_s;
        whole = longint'($floor(steps));
        fraction = steps - real'(whole);
        if (whole + 2 >= HISTORY)
            $fatal(1, "oscillator delay %g s is longer than the history of %0d steps", delay_s, HISTORY);
        newer = written - 1 - whole;
        older = newer - 1;
        if (newer < 0)
            newer = 0;
        if (older < 0)
            older = 0;
        return (1.0 - fraction) * history[newer % HISTORY] + fraction * history[older % HISTORY];
    endfunction

    // every reset is taken as a power-up, so the bias starts again after its release
    always @(negedge rst_n)
        coarse_settled = 0.0;

    always @(posedge rst_n)
        release_s = pll_params::seconds($realtime);

    initial begin
        osc = 1'b0;
        freq_hz = 0.0;
        coarse_settled = 0.0;
        release_s = 0.0;
        coarse_target = 0.0;
        wait (pll_params::loaded);
        step_s = pll_params::step_s;
        phase = pll_params::vco_start_phase;
        threshold = phase < 0.5 ? 0.5 : 1.0;

        // run half a step after the filter so that the control voltage is never read mid-update
        now_s = pll_params::seconds($realtime);
        unit_a = unit_target_a(now_s);
        common_a = unit_a;
        second_a = unit_a;
        third_a = unit_a;
        freq_last = pll_params::current_hz(unit_a, int'(trim), int'(band), temp_c);
        interval_s = 0.5 * step_s;
        written = 0;

        forever begin
            #(interval_s * 1.0e12);
            now_s = pll_params::seconds($realtime);

            // coarse filter, resistor bypassed while coarse_bypass is high
            coarse_target = rst_n === 1'b1 && now_s - release_s >= pll_params::coarse_start_s ? 1.0 : 0.0;
            coarse_tau_s = coarse_bypass === 1'b0 ? pll_params::coarse_tau_s : pll_params::coarse_bypass_tau_s;
            coarse_settled += (coarse_target - coarse_settled) * (1.0 - $exp(-interval_s / coarse_tau_s));

            // the ring's measured step response at the present band: a dead time and a lag, then two lags
            // side by side
            history[written % HISTORY] = unit_target_a(now_s);
            written++;
            delayed_a = delayed_target_a(pll_params::vco_delay_s[band]);
            common_a += (delayed_a - common_a) * (1.0 - $exp(-interval_s / pll_params::vco_lag_s[band]));
            second_a += (common_a - second_a) * (1.0 - $exp(-interval_s / pll_params::vco_second_lag_s[band]));
            third_a += (common_a - third_a) * (1.0 - $exp(-interval_s / pll_params::vco_third_lag_s[band]));
            unit_a = pll_params::vco_second_share[band] * second_a
                   + (1.0 - pll_params::vco_second_share[band]) * third_a;

            freq_hz = pll_params::current_hz(unit_a, int'(trim), int'(band), temp_c);
            phase += 0.5 * (freq_last + freq_hz) * interval_s;
            freq_last = freq_hz;
            interval_s = step_s;

            // edges that fall inside the coming step, placed by the present frequency
            while (threshold <= phase + freq_hz * step_s) begin
                delay_s = (threshold - phase) / freq_hz;
                if (delay_s < 0.0)
                    delay_s = 0.0;
                if (threshold > 0.75) begin
                    schedule_edge(delay_s * 1.0e12, 1'b1);
                    phase -= 1.0;
                    threshold = 0.5;
                end else begin
                    schedule_edge(delay_s * 1.0e12, 1'b0);
                    threshold = 1.0;
                end
            end
        end
    end

endmodule
