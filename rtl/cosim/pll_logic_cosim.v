module pll_logic_cosim (
    input  wire [13:0] in,
    output wire [18:0] out
);

    pll_logic logic_core (
        .clk_ref       (in[0]),
        .clk_div       (in[1]),
        .phase_ok      (in[2]),
        .rst_n         (in[3]),
        .wr_en         (in[4]),
        .addr          (in[5]),
        .wdata         (in[13:6]),
        .band          (out[3:0]),
        .p             (out[6:4]),
        .preset        (out[7]),
        .pump_en       (out[8]),
        .out_en        (out[9]),
        .clear         (out[10]),
        .lock          (out[11]),
        .loss_of_lock  (out[12]),
        .cal_failed    (out[13]),
        .trim          (out[17:14]),
        .coarse_bypass (out[18])
    );

endmodule
