`timescale 1ps / 1fs

module output_gate (
    input  logic osc,
    input  logic out_en,
    input  logic clear,
    output logic gate,
    output logic clk_out
);

    // retimed on the falling edge, so the gate only moves while the clock is low
    always @(negedge osc or posedge clear)
        if (clear)
            gate <= 1'b0;
        else
            gate <= out_en;

    assign clk_out = osc && gate;

endmodule
