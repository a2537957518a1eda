`timescale 1ps / 1fs

module divider (
    input  logic       osc,
    input  logic [2:0] p,
    output logic       clk_div
);

    int ratio;
    int count;
    real delay_ps;

    task automatic schedule_edge(logic level);
        fork
            begin
                #(delay_ps) clk_div = level;
            end
        join_none
    endtask

    initial begin
        clk_div = 1'b0;
        ratio = 16;
        count = 0;
        wait (pll_params::loaded);
        delay_ps = pll_params::divider_delay_s * 1.0e12;
    end

    // the modulus chain loads P once a divided cycle, at its end
    always @(posedge osc) begin
        count++;
        if (count == ratio / 2)
            schedule_edge(1'b0);
        if (count >= ratio) begin
            schedule_edge(1'b1);
            count = 0;
            ratio = 2 * (int'(p) + 8);
        end
    end

endmodule
