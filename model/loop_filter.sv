`timescale 1ps / 1fs

module loop_filter (
    input  real  up_current_a,
    input  real  dn_current_a,
    input  real  up_charge_c,
    input  real  dn_charge_c,
    input  real  charge_time_s,
    input  logic preset,
    output real  vctrl,
    output real  vctrl_slope,
    output real  vctrl_time_s,
    output real  vcz,
    output real  comp_current_a
);

    real step_s;
    real now_s;
    real up_last_c;
    real dn_last_c;
    real up_now_c;
    real dn_now_c;
    real i_up;
    real i_dn;

    // nodes: control (Cp), zero capacitor, fast and slow branch, comparator lag
    real vc;
    real vz;
    real vf;
    real vs;
    real vl;

    real k1c, k1z, k1f, k1s, k1l;
    real k2c, k2z, k2f, k2s, k2l;
    real k3c, k3z, k3f, k3s, k3l;
    real k4c, k4z, k4f, k4s, k4l;
    real unused;

    function automatic real clip(real x, real low, real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // pump sources lose their compliance in the last 100 mV before their limits
    function automatic real pump_current(real v, real source_up, real source_dn);
        real up_share;
        real dn_share;
        up_share = clip((pll_params::pump_v_max_v - v) / 0.1, 0.0, 1.0);
        dn_share = clip((v - pll_params::pump_v_min_v) / 0.1, 0.0, 1.0);
        return source_up * up_share - source_dn * dn_share;
    endfunction

    task automatic derivative(input real c, input real z, input real f, input real s, input real l,
                              output real dc, output real dz, output real df, output real ds,
                              output real dl);
        real i_rz;
        real hold;
        i_rz = (c - z) / pll_params::filter_rz_ohm;
        dc = (pump_current(c, i_up, i_dn) - i_rz) / pll_params::filter_cp_f;
        dz = (i_rz + pll_params::compensator_a(l)) / pll_params::filter_cz_f;
        df = (c - f) / pll_params::tcc_tau_f_s;
        ds = (c - s) / pll_params::tcc_tau_s_s;
        if (pll_params::tcc_lag_s > 0.0)
            dl = ((f - s) - l) / pll_params::tcc_lag_s;
        else
            dl = 0.0;

        // preset switches pull every node to V_mid through the buffer
        if (preset) begin
            hold = 1.0 / pll_params::preset_settle_s;
            dc += (pll_params::vmid_v - c) * hold;
            dz += (pll_params::vmid_v - z) * hold;
            df += (pll_params::vmid_v - f) * hold;
            ds += (pll_params::vmid_v - s) * hold;
        end
    endtask

    initial begin
        vctrl = 0.0;
        vctrl_slope = 0.0;
        vctrl_time_s = 0.0;
        comp_current_a = 0.0;
        wait (pll_params::loaded);
        step_s = pll_params::step_s;
        vc = pll_params::vmid_v;
        vz = vc;
        vf = vc;
        vs = vc;
        vl = 0.0;
        vctrl = vc;
        vcz = vz;
        up_last_c = 0.0;
        dn_last_c = 0.0;

        forever begin
            #(step_s * 1.0e12);
            now_s = pll_params::seconds($realtime);

            // pump charge of the last step, spread evenly over it
            up_now_c = up_charge_c + up_current_a * (now_s - charge_time_s);
            dn_now_c = dn_charge_c + dn_current_a * (now_s - charge_time_s);
            i_up = (up_now_c - up_last_c) / step_s;
            i_dn = (dn_now_c - dn_last_c) / step_s;
            up_last_c = up_now_c;
            dn_last_c = dn_now_c;

            derivative(vc, vz, vf, vs, vl, k1c, k1z, k1f, k1s, k1l);
            derivative(vc + 0.5 * step_s * k1c, vz + 0.5 * step_s * k1z, vf + 0.5 * step_s * k1f,
                       vs + 0.5 * step_s * k1s, vl + 0.5 * step_s * k1l, k2c, k2z, k2f, k2s, k2l);
            derivative(vc + 0.5 * step_s * k2c, vz + 0.5 * step_s * k2z, vf + 0.5 * step_s * k2f,
                       vs + 0.5 * step_s * k2s, vl + 0.5 * step_s * k2l, k3c, k3z, k3f, k3s, k3l);
            derivative(vc + step_s * k3c, vz + step_s * k3z, vf + step_s * k3f,
                       vs + step_s * k3s, vl + step_s * k3l, k4c, k4z, k4f, k4s, k4l);
            vc += step_s / 6.0 * (k1c + 2.0 * k2c + 2.0 * k3c + k4c);
            vz += step_s / 6.0 * (k1z + 2.0 * k2z + 2.0 * k3z + k4z);
            vf += step_s / 6.0 * (k1f + 2.0 * k2f + 2.0 * k3f + k4f);
            vs += step_s / 6.0 * (k1s + 2.0 * k2s + 2.0 * k3s + k4s);
            if (pll_params::tcc_lag_s > 0.0)
                vl += step_s / 6.0 * (k1l + 2.0 * k2l + 2.0 * k3l + k4l);
            else
                vl = vf - vs;

            // slope with the sources as they are now, for the oscillator's half-step look-ahead
            i_up = up_current_a;
            i_dn = dn_current_a;
            derivative(vc, vz, vf, vs, vl, vctrl_slope, unused, unused, unused, unused);
            vctrl = vc;
            vcz = vz;
            vctrl_time_s = now_s;
            comp_current_a = pll_params::compensator_a(vl);
        end
    end

endmodule
