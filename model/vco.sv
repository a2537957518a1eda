`timescale 1ps / 1fs

module vco (
    input  real        vctrl,
    input  real        vctrl_slope,
    input  real        vctrl_time_s,
    input  logic [3:0] trim,
    input  logic [3:0] band,
    input  real        temp_c,
    output logic       osc,
    output real        freq_hz
);

    real step_s;
    real phase;
    real threshold;
    real freq_last;
    real now_s;
    real delay_s;
    real interval_s;

    // an edge is forked off, so the integration loop never waits for it
    task automatic schedule_edge(real delay_ps, logic level);
        fork
            begin
                #(delay_ps) osc = level;
            end
        join_none
    endtask

    function automatic real frequency_at(real time_s);
        real v;
        v = vctrl + vctrl_slope * (time_s - vctrl_time_s);
        return pll_params::oscillator_hz(v, int'(trim), int'(band), temp_c);
    endfunction

    initial begin
        osc = 1'b0;
        freq_hz = 0.0;
        wait (pll_params::loaded);
        step_s = pll_params::step_s;
        phase = pll_params::vco_start_phase;
        threshold = phase < 0.5 ? 0.5 : 1.0;

        // run half a step after the filter so that the control voltage is never read mid-update
        freq_last = frequency_at(pll_params::seconds($realtime));
        interval_s = 0.5 * step_s;

        forever begin
            #(interval_s * 1.0e12);
            now_s = pll_params::seconds($realtime);
            freq_hz = frequency_at(now_s);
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
