`timescale 1ps / 1fs

module pfd (
    input  logic ref_in,
    input  logic div_in,
    output logic up,
    output logic dn,
    output logic phase_ok
);

    real reset_ps;
    real window_ps;
    logic resetting;
    logic dn_late;
    logic both;

    assign both = up && dn;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        phase_ok = 1'b0;
        resetting = 1'b0;
        dn_late = 1'b0;
        wait (pll_params::loaded);
        reset_ps = pll_params::pfd_reset_pulse_s * 1.0e12;
        window_ps = pll_params::pfd_window_s * 1.0e12;
    end

    // flops held in reset ignore their clock
    always @(posedge ref_in)
        if (!resetting)
            up = 1'b1;

    always @(posedge div_in)
        if (!resetting)
            dn = 1'b1;

    always @(posedge both) begin
        resetting = 1'b1;
        #(reset_ps);
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
    end

    // phase_ok samplers, one after each input edge
    always @(posedge ref_in) begin
        #(window_ps);
        phase_ok = !up && !dn_late;
        dn_late = 1'b0;
    end

    always @(posedge div_in) begin
        #(window_ps);
        if (dn)
            dn_late = 1'b1;
    end

endmodule
