module pll_logic #(
    parameter int COARSE_BYPASS_CYCLES = 88,
    parameter int TRIM_HOLD_CYCLES = 104
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       phase_ok,
    input  logic       wr_en,
    input  logic       addr,
    input  logic [7:0] wdata,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [2:0] p,
    output logic       preset,
    output logic       pump_en,
    output logic       out_en,
    output logic       clear,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_failed,
    output logic       coarse_bypass
);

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
    logic [2:0] n_code;
    logic       start;
    logic       override;
    logic [3:0] band_request;
    logic       n_accepted;
    logic       n_refused;

    pll_regs regs (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .wr_en        (wr_en),
        .addr         (addr),
        .wdata        (wdata),
        .n_code       (n_code),
        .start        (start),
        .override     (override),
        .band_request (band_request),
        .n_accepted   (n_accepted),
        .n_refused    (n_refused)
    );

    // divided-clock edges and reference watchdog
    logic [7:0] edge_count;
    logic       stopped;
    logic       stopped_ref;

    edge_counter counter (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .clk_div   (clk_div),
        .rst_div_n (rst_div_n),
        .count     (edge_count)
    );

    ref_watchdog watchdog (
        .clk_ref     (clk_ref),
        .rst_ref_n   (rst_ref_n),
        .clk_div     (clk_div),
        .rst_div_n   (rst_div_n),
        .stopped     (stopped),
        .stopped_ref (stopped_ref)
    );

    // lock detector
    logic loop_closed;
    logic locked;
    logic lost;

    lock_detect detector (
        .clk        (clk_ref),
        .rst_n      (rst_ref_n),
        .enable     (loop_closed),
        .edge_count (edge_count),
        .phase_ok   (phase_ok),
        .locked     (locked),
        .lost       (lost)
    );

    // coarse filter bypass and trim hold after reset
    logic trim_hold;

    startup_timer #(
        .BYPASS_CYCLES    (COARSE_BYPASS_CYCLES),
        .TRIM_HOLD_CYCLES (TRIM_HOLD_CYCLES)
    ) startup (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .coarse_bypass (coarse_bypass),
        .trim_hold     (trim_hold)
    );

    // sequencer
    logic pump_en_ref;
    logic out_en_ref;
    logic lock_ref;
    logic loss_of_lock_ref;

    pll_sequencer sequencer (
        .clk               (clk_ref),
        .rst_n             (rst_ref_n),
        .start             (start),
        .override          (override),
        .band_request      (band_request),
        .n_code            (n_code),
        .n_accepted        (n_accepted),
        .n_refused         (n_refused),
        .reference_stopped (stopped_ref),
        .trim_hold         (trim_hold),
        .edge_count        (edge_count),
        .locked            (locked),
        .lost              (lost),
        .loop_closed       (loop_closed),
        .band              (band),
        .trim              (trim),
        .p                 (p),
        .preset            (preset),
        .pump_en           (pump_en_ref),
        .out_en            (out_en_ref),
        .clear             (clear),
        .lock              (lock_ref),
        .loss_of_lock      (loss_of_lock_ref),
        .cal_failed        (cal_failed)
    );

    // the watchdog flag overrides these four without the reference clock,
    // which is stopped when it fires, through one gate on two flop outputs
    assign pump_en      = pump_en_ref && !stopped;
    assign out_en       = out_en_ref && !stopped;
    assign lock         = lock_ref && !stopped;
    assign loss_of_lock = loss_of_lock_ref || stopped;

endmodule
