module edge_counter (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_div,
    input  logic       rst_div_n,
    output logic [7:0] count
);

    // divided-clock counter, Gray coded at its register
    logic [7:0] count_div;
    logic [7:0] count_div_next;
    logic [7:0] gray_div;

    assign count_div_next = count_div + 8'd1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            count_div <= '0;
            gray_div  <= '0;
        end else begin
            count_div <= count_div_next;
            gray_div  <= count_div_next ^ (count_div_next >> 1);
        end
    end

    // snapshot into the reference domain
    // only one bit of gray_div moves per divided edge, so a sample taken
    // during a change reads either the old or the new count
    logic [7:0] gray_meta;
    logic [7:0] gray_ref;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray_div;
            gray_ref  <= gray_meta;
        end
    end

    always_comb begin
        count = gray_ref;
        for (int shift = 1; shift < 8; shift++)
            count = count ^ (gray_ref >> shift);
    end

endmodule
