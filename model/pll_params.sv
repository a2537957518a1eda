`timescale 1ps / 1fs

package pll_params;

    localparam int TABLE_SIZE = 64;
    localparam int TCC_TABLE_SIZE = 128;

    real f_ref_hz;
    real vmid_v;
    real temp_fit_c;

    // oscillator
    real vco_gamma;
    real vco_scale_hz;
    int  vco_iu_points;
    real vco_iu_v [TABLE_SIZE];
    real vco_iu_a [TABLE_SIZE];
    real vco_trim_gain [16];
    real vco_band_units [16];
    real vco_drift_per_k_band [16];
    real vco_pole_hz [16];
    real vco_slope_factor [16];
    real vco_delay_s [16];
    real vco_lag_s [16];
    real vco_second_lag_s [16];
    real vco_third_lag_s [16];
    real vco_second_share [16];

    // coarse share of the tail current and its filter
    real coarse_share;
    real coarse_tau_s;
    real coarse_bypass_tau_s;
    real coarse_start_s;

    // divider, pfd, pump
    real divider_delay_s;
    real pfd_reset_pulse_s;
    real pfd_window_s;
    real pump_icp_up_a;
    real pump_icp_dn_a;
    real pump_v_max_v;
    real pump_v_min_v;

    // filter and tcc
    real filter_rz_ohm;
    real filter_cz_f;
    real filter_cp_f;
    real tcc_lag_s;
    real tcc_tau_f_s;
    real tcc_tau_s_s;
    int  tcc_law_points;
    real tcc_law_v [TCC_TABLE_SIZE];
    real tcc_law_a [TCC_TABLE_SIZE];
    real preset_settle_s;

    // solver and start state
    real step_s;
    real vco_start_phase;

    bit loaded;

    function automatic void set_value(string name, int index, real value);
        case (name)
            "f_ref_hz":          f_ref_hz = value;
            "vmid_v":            vmid_v = value;
            "temp_c":            temp_fit_c = value;
            "vco_gamma":         vco_gamma = value;
            "vco_scale_hz":      vco_scale_hz = value;
            "vco_iu_points":     vco_iu_points = int'(value);
            "vco_iu_v":          vco_iu_v[index] = value;
            "vco_iu_a":          vco_iu_a[index] = value;
            "vco_trim_gain":     vco_trim_gain[index] = value;
            "vco_band_units":    vco_band_units[index] = value;
            "vco_drift_per_k_band": vco_drift_per_k_band[index] = value;
            "vco_drift_per_k":   foreach (vco_drift_per_k_band[k]) vco_drift_per_k_band[k] = value;
            "vco_pole_hz":       vco_pole_hz[index] = value;
            "vco_slope_factor":  vco_slope_factor[index] = value;
            "vco_delay_s":       vco_delay_s[index] = value;
            "vco_lag_s":         vco_lag_s[index] = value;
            "vco_second_lag_s":  vco_second_lag_s[index] = value;
            "vco_third_lag_s":   vco_third_lag_s[index] = value;
            "vco_second_share":  vco_second_share[index] = value;
            "coarse_share":      coarse_share = value;
            "coarse_tau_s":      coarse_tau_s = value;
            "coarse_bypass_tau_s": coarse_bypass_tau_s = value;
            "coarse_start_s":    coarse_start_s = value;
            "divider_delay_s":   divider_delay_s = value;
            "pfd_reset_pulse_s": pfd_reset_pulse_s = value;
            "pfd_window_s":      pfd_window_s = value;
            "pump_icp_up_a":     pump_icp_up_a = value;
            "pump_icp_dn_a":     pump_icp_dn_a = value;
            "pump_v_max_v":      pump_v_max_v = value;
            "pump_v_min_v":      pump_v_min_v = value;
            "filter_rz_ohm":     filter_rz_ohm = value;
            "filter_cz_f":       filter_cz_f = value;
            "filter_cp_f":       filter_cp_f = value;
            "tcc_lag_s":         tcc_lag_s = value;
            "tcc_tau_f_s":       tcc_tau_f_s = value;
            "tcc_tau_s_s":       tcc_tau_s_s = value;
            "tcc_law_points":    tcc_law_points = int'(value);
            "tcc_law_v":         tcc_law_v[index] = value;
            "tcc_law_a":         tcc_law_a[index] = value;
            "preset_settle_s":   preset_settle_s = value;
            "step_s":            step_s = value;
            default:             $fatal(1, "unknown model parameter %s", name);
        endcase
    endfunction

    // one "name index value" line a parameter, written by model/runner.py
    task automatic load(string path);
        int    fd;
        int    fields;
        int    index;
        int    count;
        string name;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open model parameters %s", path);
        count = 0;
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %d %f\n", name, index, value);
            if (fields == 3) begin
                set_value(name, index, value);
                count++;
            end else if (fields > 0)
                $fatal(1, "garbled model parameter line after %0d lines in %s", count, path);
        end
        $fclose(fd);

        if (vco_iu_points < 2 || vco_iu_points > TABLE_SIZE)
            $fatal(1, "vco_iu_points %0d out of range", vco_iu_points);
        if (f_ref_hz <= 0 || vco_scale_hz <= 0 || filter_cp_f <= 0 || filter_cz_f <= 0
            || filter_rz_ohm <= 0 || tcc_tau_f_s <= 0 || tcc_tau_s_s <= 0 || preset_settle_s <= 0
            || step_s <= 0)
            $fatal(1, "model parameters missing or not positive in %s", path);
        if (tcc_law_points < 2 || tcc_law_points > TCC_TABLE_SIZE)
            $fatal(1, "tcc_law_points %0d out of range", tcc_law_points);
        for (int k = 1; k < tcc_law_points; k++)
            if (!(tcc_law_v[k] > tcc_law_v[k - 1]))
                $fatal(1, "tcc_law_v not rising at point %0d in %s", k, path);
        foreach (vco_pole_hz[k])
            if (!(vco_pole_hz[k] > 0))
                $fatal(1, "vco_pole_hz %0d missing or not positive in %s", k, path);
        foreach (vco_lag_s[k])
            if (!(vco_slope_factor[k] > 0) || !(vco_delay_s[k] >= 0) || !(vco_lag_s[k] > 0)
                || !(vco_second_lag_s[k] > 0) || !(vco_third_lag_s[k] > 0)
                || !(vco_second_share[k] >= 0) || !(vco_second_share[k] <= 1))
                $fatal(1, "vco slope factor, dead time or lags of band %0d missing or out of range in %s", k, path);
        if (coarse_share < 0 || coarse_share >= 1 || !(coarse_tau_s > 0) || !(coarse_bypass_tau_s > 0)
            || coarse_start_s < 0)
            $fatal(1, "coarse filter parameters missing or out of range in %s", path);
        loaded = 1;
    endtask

    // $realtime scaled inside one expression loses its fraction in Verilator 5.046, so it is passed in first
    function automatic real seconds(real time_ps);
        return time_ps * 1.0e-12;
    endfunction

    // control current of the oscillator at trim 0, linear between table points
    function automatic real control_current_a(real vctrl);
        int k;
        real slope;
        k = 0;
        while (k < vco_iu_points - 2 && vctrl > vco_iu_v[k + 1])
            k++;
        slope = (vco_iu_a[k + 1] - vco_iu_a[k]) / (vco_iu_v[k + 1] - vco_iu_v[k]);
        return vco_iu_a[k] + slope * (vctrl - vco_iu_v[k]);
    endfunction

    // unit current with the coarse share at the given fraction of its settled value
    function automatic real unit_current_a(real vctrl, real coarse_settled);
        return control_current_a(vctrl) - coarse_share * control_current_a(vmid_v) * (1.0 - coarse_settled);
    endfunction

    // compensator current into cz, linear between table points and held beyond its ends
    function automatic real compensator_a(real difference);
        int low;
        int high;
        int middle;
        if (difference <= tcc_law_v[0])
            return tcc_law_a[0];
        if (difference >= tcc_law_v[tcc_law_points - 1])
            return tcc_law_a[tcc_law_points - 1];
        low = 0;
        high = tcc_law_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (difference < tcc_law_v[middle])
                high = middle;
            else
                low = middle;
        end
        return tcc_law_a[low] + (tcc_law_a[high] - tcc_law_a[low]) * (difference - tcc_law_v[low])
               / (tcc_law_v[high] - tcc_law_v[low]);
    endfunction

    function automatic real oscillator_hz(real vctrl, int trim, int band, real temp_c);
        return current_hz(control_current_a(vctrl), trim, band, temp_c);
    endfunction

    // the band's slope factor scales the exponent about the unit current at V_mid, so the band and trim
    // searches at V_mid see the plain law
    function automatic real current_hz(real unit_a, int trim, int band, real temp_c);
        real units;
        real middle;
        units = vco_trim_gain[trim] * vco_band_units[band] * unit_a / 1.0e-6;
        middle = vco_trim_gain[trim] * vco_band_units[band] * control_current_a(vmid_v) / 1.0e-6;

        // the table may be extrapolated below its first point, so keep the current positive
        if (units < 1.0e-3)
            units = 1.0e-3;
        if (middle < 1.0e-3)
            middle = 1.0e-3;
        return vco_scale_hz * (middle ** vco_gamma) * ((units / middle) ** (vco_gamma * vco_slope_factor[band]))
               * (1.0 + vco_drift_per_k_band[band] * (temp_c - temp_fit_c));
    endfunction

endpackage
