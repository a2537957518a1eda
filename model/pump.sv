`timescale 1ps / 1fs

module pump (
    input  logic up,
    input  logic dn,
    input  logic pump_en,
    output real  up_current_a,
    output real  dn_current_a,
    output real  up_charge_c,
    output real  dn_charge_c,
    output real  charge_time_s
);

    real now_s;

    initial begin
        up_current_a = 0.0;
        dn_current_a = 0.0;
        up_charge_c = 0.0;
        dn_charge_c = 0.0;
        charge_time_s = 0.0;
    end

    // the filter integrates the running charge, so every switching instant counts exactly
    always @(up or dn or pump_en) begin
        now_s = pll_params::seconds($realtime);
        up_charge_c += up_current_a * (now_s - charge_time_s);
        dn_charge_c += dn_current_a * (now_s - charge_time_s);
        charge_time_s = now_s;
        up_current_a = pump_en && up ? pll_params::pump_icp_up_a : 0.0;
        dn_current_a = pump_en && dn ? pll_params::pump_icp_dn_a : 0.0;
    end

endmodule
