module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr_en,
    input  logic       addr,
    input  logic [7:0] wdata,
    output logic [2:0] n_code,
    output logic       start,
    output logic       override,
    output logic [3:0] band_request,
    output logic       n_accepted,
    output logic       n_refused
);

    localparam logic [3:0] BAND_RESET = 4'd8;

    // n is even and 16 to 30, so bits 7:5 and 0 are clear and bit 4 is set,
    // and P - 8 = n/2 - 8 is n[3:1]
    logic n_valid;
    assign n_valid = wdata[7:5] == 3'b000 && wdata[4] && !wdata[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_code       <= 3'd0;
            start        <= 1'b0;
            override     <= 1'b0;
            band_request <= BAND_RESET;
            n_accepted   <= 1'b0;
            n_refused    <= 1'b0;
        end else begin
            start      <= 1'b0;
            n_accepted <= 1'b0;
            n_refused  <= 1'b0;

            if (wr_en && !addr) begin
                if (n_valid) begin
                    n_code     <= wdata[3:1];
                    n_accepted <= 1'b1;
                end else begin
                    n_refused <= 1'b1;
                end
            end

            if (wr_en && addr) begin
                start        <= wdata[0];
                override     <= wdata[1];
                band_request <= wdata[7:4];
            end
        end
    end

endmodule
