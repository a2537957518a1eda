`timescale 1ps / 1fs

module pll_analog (
    input  logic       clk_ref,
    input  logic [3:0] band,
    input  logic [3:0] trim,
    input  logic [2:0] p,
    input  logic       preset,
    input  logic       pump_en,
    input  logic       out_en,
    input  logic       clear,
    input  real        temp_c,
    input  logic       rst_n,
    input  logic       coarse_bypass,
    output logic       clk_div,
    output logic       phase_ok,
    output logic       clk_out,
    output logic       osc,
    output logic       gate,
    output real        vctrl,
    output real        phase_error_s,
    output real        error_ref_time_s,
    output logic       error_strobe
);

    logic up;
    logic dn;
    real  up_current_a;
    real  dn_current_a;
    real  up_charge_c;
    real  dn_charge_c;
    real  charge_time_s;
    real  vctrl_slope;
    real  vctrl_time_s;
    real  vcz;
    real  comp_current_a;
    real  freq_hz;
    real  unit_a;
    real  coarse_settled;

    vco oscillator (
        .vctrl          (vctrl),
        .vctrl_slope    (vctrl_slope),
        .vctrl_time_s   (vctrl_time_s),
        .trim           (trim),
        .band           (band),
        .temp_c         (temp_c),
        .rst_n          (rst_n),
        .coarse_bypass  (coarse_bypass),
        .osc            (osc),
        .freq_hz        (freq_hz),
        .unit_a         (unit_a),
        .coarse_settled (coarse_settled)
    );

    divider feedback (
        .osc     (osc),
        .p       (p),
        .clk_div (clk_div)
    );

    pfd detector (
        .ref_in   (clk_ref),
        .div_in   (clk_div),
        .up       (up),
        .dn       (dn),
        .phase_ok (phase_ok)
    );

    pump charge_pump (
        .up            (up),
        .dn            (dn),
        .pump_en       (pump_en),
        .up_current_a  (up_current_a),
        .dn_current_a  (dn_current_a),
        .up_charge_c   (up_charge_c),
        .dn_charge_c   (dn_charge_c),
        .charge_time_s (charge_time_s)
    );

    loop_filter filter (
        .up_current_a   (up_current_a),
        .dn_current_a   (dn_current_a),
        .up_charge_c    (up_charge_c),
        .dn_charge_c    (dn_charge_c),
        .charge_time_s  (charge_time_s),
        .preset         (preset),
        .vctrl          (vctrl),
        .vctrl_slope    (vctrl_slope),
        .vctrl_time_s   (vctrl_time_s),
        .vcz            (vcz),
        .comp_current_a (comp_current_a)
    );

    output_gate retime (
        .osc     (osc),
        .out_en  (out_en),
        .clear   (clear),
        .gate    (gate),
        .clk_out (clk_out)
    );

    // phase error at the PFD, each divided edge paired with the nearest reference edge
    real  ref_time_s;
    real  div_time_s;
    logic ref_waiting;
    logic div_waiting;
    real  half_period_s;

    initial begin
        phase_error_s = 0.0;
        error_ref_time_s = 0.0;
        error_strobe = 1'b0;
        ref_waiting = 1'b0;
        div_waiting = 1'b0;
        wait (pll_params::loaded);
        half_period_s = 0.5 / pll_params::f_ref_hz;
    end

    always @(posedge clk_ref) begin
        ref_time_s = pll_params::seconds($realtime);
        if (div_waiting && ref_time_s - div_time_s < half_period_s) begin
            phase_error_s = div_time_s - ref_time_s;
            error_ref_time_s = ref_time_s;
            error_strobe = !error_strobe;
            div_waiting = 1'b0;
            ref_waiting = 1'b0;
        end else begin
            div_waiting = 1'b0;
            ref_waiting = 1'b1;
        end
    end

    always @(posedge clk_div) begin
        div_time_s = pll_params::seconds($realtime);
        if (ref_waiting && div_time_s - ref_time_s < half_period_s) begin
            phase_error_s = div_time_s - ref_time_s;
            error_ref_time_s = ref_time_s;
            error_strobe = !error_strobe;
            ref_waiting = 1'b0;
            div_waiting = 1'b0;
        end else begin
            ref_waiting = 1'b0;
            div_waiting = 1'b1;
        end
    end

endmodule
