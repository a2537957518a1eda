module pll_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       override,
    input  logic [3:0] band_request,
    input  logic [2:0] n_code,
    input  logic       n_accepted,
    input  logic       n_refused,
    input  logic       reference_stopped,
    input  logic       trim_hold,
    input  logic [7:0] edge_count,
    input  logic       locked,
    input  logic       lost,
    output logic       loop_closed,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [2:0] p,
    output logic       preset,
    output logic       pump_en,
    output logic       out_en,
    output logic       clear,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       cal_failed
);

    localparam int PRESET_CYCLES = 10;
    localparam int SETTLE_CYCLES = 4;
    localparam int SHORT_WINDOW = 16;
    localparam int LONG_WINDOW = 32;
    localparam int TARGET = 32;
    localparam int FINAL_TOLERANCE = 3;
    localparam int LOCK_TIMEOUT_CYCLES = 600;

    localparam logic [3:0] TRIM_FIRST = 4'b1000;
    localparam logic [3:0] BAND_FIRST = 4'b1000;
    localparam logic [3:0] TRIM_BAND = 4'd15;

    typedef enum logic [3:0] {
        IDLE,
        HALTED,
        CLOSING,
        PRESETTING,
        TRIM_SEARCH,
        BAND_SEARCH,
        ACQUIRING,
        LOCKED,
        FAILED
    } state_t;

    function automatic logic [7:0] distance(input logic [7:0] count, input logic [7:0] target);
        return count >= target ? count - target : target - count;
    endfunction

    state_t state;
    state_t state_next;
    logic   started;
    logic   trim_pending;
    logic   restart;
    logic   interrupted;

    // step timing
    logic [5:0] step_cycle;
    logic [2:0] step;
    logic [3:0] search_bit;
    logic [7:0] snapshot;
    logic [7:0] window_count;
    logic       long_window;
    logic [5:0] window_end_cycle;
    logic       snapshot_now;
    logic       window_end;
    logic       preset_done;
    logic       preset_wait;
    logic [9:0] acquire_cycle;
    logic       timed_out;

    assign long_window      = state == BAND_SEARCH && step >= 3'd3;
    assign window_end_cycle = long_window ? 6'(SETTLE_CYCLES + LONG_WINDOW - 1)
                                          : 6'(SETTLE_CYCLES + SHORT_WINDOW - 1);
    assign snapshot_now     = step_cycle == 6'(SETTLE_CYCLES - 1);
    assign window_end       = step_cycle == window_end_cycle;
    assign window_count     = edge_count - snapshot;
    assign timed_out        = acquire_cycle == 10'(LOCK_TIMEOUT_CYCLES - 1);
    assign preset_done      = step_cycle == 6'(PRESET_CYCLES - 1);
    assign preset_wait      = state == PRESETTING && preset_done && trim_pending && trim_hold;

    // trim search
    logic [3:0] trim_best;
    logic [7:0] trim_best_error;
    logic [7:0] trim_error;
    logic       trim_better;
    logic [3:0] trim_best_next;
    logic [3:0] trim_kept;
    logic       trim_last;

    assign trim_error     = distance(window_count, 8'(TARGET));
    assign trim_better    = step == 3'd0 || trim_error < trim_best_error
                         || (trim_error == trim_best_error && trim < trim_best);
    assign trim_best_next = trim_better ? trim : trim_best;
    assign trim_kept      = window_count < 8'(TARGET) ? trim : trim & ~search_bit;
    assign trim_last      = state == TRIM_SEARCH && window_end && step == 3'd3;

    // band search
    // after the fourth step one band of the pair around the target has a
    // long count, and the fifth step counts the other one
    logic [7:0] band_target;
    logic [3:0] band_kept;
    logic [3:0] known_band;
    logic [7:0] known_count;
    logic [3:0] fifth_band;
    logic       fifth_exists;
    logic       fifth_nearer;
    logic [3:0] final_band;
    logic [7:0] final_count;
    logic       band_done;
    logic       band_failed;

    assign band_target  = long_window ? 8'(TARGET) : 8'(TARGET / 2);
    assign band_kept    = window_count < band_target ? band : band & ~search_bit;
    assign fifth_band   = window_count < band_target ? band + 4'd1 : band_kept;
    assign fifth_exists = !(window_count < band_target && band == 4'd15);

    always_comb begin
        final_band  = band;
        final_count = window_count;
        if (step == 3'd4) begin
            fifth_nearer = distance(window_count, 8'(TARGET)) < distance(known_count, 8'(TARGET))
                        || (distance(window_count, 8'(TARGET)) == distance(known_count, 8'(TARGET))
                            && band < known_band);
            if (!fifth_nearer) begin
                final_band  = known_band;
                final_count = known_count;
            end
        end else begin
            fifth_nearer = 1'b0;
        end
    end

    assign band_done   = state == BAND_SEARCH && window_end
                      && (step == 3'd4 || (step == 3'd3 && !fifth_exists));
    assign band_failed = distance(final_count, 8'(TARGET)) > 8'(FINAL_TOLERANCE);

    // sequence
    assign restart     = start || (n_accepted && started && !trim_pending);
    assign interrupted = reference_stopped || (restart && state != HALTED);

    always_comb begin
        state_next = state;
        if (reference_stopped)
            state_next = HALTED;
        else if (interrupted)
            state_next = CLOSING;
        else begin
            case (state)
                // a start sampled on the edge that cleared the flag is not in
                // started yet, and idle would drop it
                HALTED:
                    if (started || start)
                        state_next = CLOSING;
                    else
                        state_next = IDLE;
                CLOSING:
                    state_next = PRESETTING;
                PRESETTING:
                    if (preset_done && !preset_wait) begin
                        if (trim_pending)
                            state_next = TRIM_SEARCH;
                        else if (override)
                            state_next = ACQUIRING;
                        else
                            state_next = BAND_SEARCH;
                    end
                TRIM_SEARCH:
                    if (trim_last) begin
                        if (override)
                            state_next = ACQUIRING;
                        else
                            state_next = BAND_SEARCH;
                    end
                BAND_SEARCH:
                    if (band_done) begin
                        if (band_failed)
                            state_next = FAILED;
                        else
                            state_next = ACQUIRING;
                    end
                ACQUIRING:
                    if (locked)
                        state_next = LOCKED;
                    else if (timed_out)
                        state_next = FAILED;
                LOCKED:
                    if (lost)
                        state_next = ACQUIRING;
                default: ;
            endcase
        end
    end

    assign loop_closed = state == ACQUIRING || state == LOCKED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            started      <= 1'b0;
            trim_pending <= 1'b0;
            step_cycle   <= '0;
            step         <= '0;
            search_bit   <= '0;
            snapshot     <= '0;
            acquire_cycle <= '0;
            trim_best    <= TRIM_FIRST;
            trim_best_error <= '0;
            known_band   <= '0;
            known_count  <= '0;
        end else begin
            state <= state_next;

            if (start)
                started <= 1'b1;

            if (start)
                trim_pending <= 1'b1;
            else if (trim_last && !interrupted)
                trim_pending <= 1'b0;

            if (state_next != state) begin
                step_cycle <= '0;
                step       <= '0;
                search_bit <= 4'b1000;
            end else if (preset_wait) begin
                // the first trim search after reset waits in the preset until
                // the coarse filter has settled
                step_cycle <= step_cycle;
            end else if (window_end && (state == TRIM_SEARCH || state == BAND_SEARCH)) begin
                step_cycle <= '0;
                step       <= step + 3'd1;
                search_bit <= search_bit >> 1;
            end else begin
                step_cycle <= step_cycle + 6'd1;
            end

            if (snapshot_now)
                snapshot <= edge_count;

            if (state_next == ACQUIRING && state != ACQUIRING)
                acquire_cycle <= '0;
            else if (!timed_out)
                acquire_cycle <= acquire_cycle + 10'd1;

            if (state == TRIM_SEARCH && window_end) begin
                trim_best       <= trim_best_next;
                trim_best_error <= trim_better ? trim_error : trim_best_error;
            end

            if (state == BAND_SEARCH && window_end && step == 3'd3) begin
                known_band  <= band;
                known_count <= window_count;
            end
        end
    end

    // codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= BAND_FIRST;
            trim <= TRIM_FIRST;
            p    <= '0;
        end else if (state_next == PRESETTING && state != PRESETTING) begin
            if (trim_pending) begin
                band <= TRIM_BAND;
                trim <= TRIM_FIRST;
                p    <= '0;
            end else begin
                band <= override ? band_request : BAND_FIRST;
                p    <= n_code;
            end
        end else if (state == IDLE) begin
            p <= n_code;
        end else if (!interrupted && state == TRIM_SEARCH && window_end) begin
            if (trim_last) begin
                trim <= trim_best_next;
                band <= override ? band_request : BAND_FIRST;
                p    <= n_code;
            end else begin
                trim <= trim_kept | (search_bit >> 1);
            end
        end else if (!interrupted && state == BAND_SEARCH && window_end) begin
            if (band_done)
                band <= final_band;
            else if (step == 3'd3)
                band <= fifth_band;
            else
                band <= band_kept | (search_bit >> 1);
        end
    end

    // outputs and flags
    // clear follows out_en by one cycle when the gate closes, so the retime
    // flop takes out_en = 0 on a falling oscillator edge before it is held
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset       <= 1'b1;
            pump_en      <= 1'b0;
            out_en       <= 1'b0;
            clear        <= 1'b1;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_failed   <= 1'b0;
        end else begin
            if (state_next != CLOSING && state_next != HALTED)
                preset <= state_next == IDLE || state_next == PRESETTING
                       || state_next == TRIM_SEARCH || state_next == BAND_SEARCH;
            pump_en <= state_next == ACQUIRING || state_next == LOCKED;
            out_en  <= state_next == LOCKED;
            lock    <= state_next == LOCKED;
            clear   <= state_next != LOCKED && !out_en;

            if (reference_stopped || (state == LOCKED && lost))
                loss_of_lock <= 1'b1;
            else if (restart || (n_accepted && started))
                loss_of_lock <= 1'b0;

            if (n_refused || (state_next == FAILED && state != FAILED))
                cal_failed <= 1'b1;
            else if (restart || (n_accepted && started))
                cal_failed <= 1'b0;
        end
    end

endmodule
