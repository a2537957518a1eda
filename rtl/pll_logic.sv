module pll_logic (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       phase_ok,
    input  logic       wr_en,
    input  logic       addr,
    input  logic [7:0] wdata,
    output logic [3:0] band,
    output logic [2:0] p,
    output logic       preset,
    output logic       pump_en,
    output logic       out_en,
    output logic       clear,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_failed
);

    localparam int PRESET_CYCLES = 7;

    // resets
    logic rst_ref_n;
    logic rst_div_n;

    reset_sync reset_ref (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    reset_sync reset_div (
        .clk        (clk_div),
        .rst_n      (rst_n),
        .rst_sync_n (rst_div_n)
    );

    // registers
    logic       start;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       override;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0] band_request;
    logic       n_refused;

    pll_regs regs (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .wr_en        (wr_en),
        .addr         (addr),
        .wdata        (wdata),
        .p            (p),
        .start        (start),
        .override     (override),
        .band_request (band_request),
        .n_refused    (n_refused)
    );

    // lock detector
    logic loop_closed;
    logic locked;
    logic lost;

    lock_detect detector (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .clk_div   (clk_div),
        .rst_div_n (rst_div_n),
        .enable    (loop_closed),
        .phase_ok  (phase_ok),
        .locked    (locked),
        .lost      (lost)
    );

    // acquisition
    typedef enum logic [1:0] {
        IDLE,
        PRESETTING,
        TRACKING,
        LOCKED
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [2:0] preset_count;

    always_comb begin
        state_next = state;
        if (start)
            state_next = PRESETTING;
        else begin
            case (state)
                PRESETTING:
                    if (preset_count == 3'(PRESET_CYCLES - 1))
                        state_next = TRACKING;
                TRACKING:
                    if (locked)
                        state_next = LOCKED;
                LOCKED:
                    if (lost)
                        state_next = TRACKING;
                default: ;
            endcase
        end
    end

    assign loop_closed = state == TRACKING || state == LOCKED;

    // every output comes straight from a flop, so none can glitch into the analog blocks
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state        <= IDLE;
            preset_count <= '0;
            band         <= 4'd8;
            preset       <= 1'b1;
            pump_en      <= 1'b0;
            out_en       <= 1'b0;
            clear        <= 1'b1;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_failed   <= 1'b0;
        end else begin
            state <= state_next;

            if (state == PRESETTING && !start)
                preset_count <= preset_count + 3'd1;
            else
                preset_count <= '0;

            // the band search is not built yet, so a start loads the band
            // register whether override is set or not
            if (start)
                band <= band_request;

            preset  <= state_next == IDLE || state_next == PRESETTING;
            pump_en <= state_next == TRACKING || state_next == LOCKED;
            lock    <= state_next == LOCKED;
            out_en  <= state_next == LOCKED;

            // clear follows out_en by one cycle when the gate closes, so the
            // retime flop takes out_en = 0 on a falling edge before it is held
            clear <= state_next != LOCKED && !out_en;

            if (start)
                loss_of_lock <= 1'b0;
            else if (state == LOCKED && lost)
                loss_of_lock <= 1'b1;

            if (n_refused)
                cal_failed <= 1'b1;
            else if (start)
                cal_failed <= 1'b0;
        end
    end

endmodule
