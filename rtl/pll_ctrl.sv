module pll_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        reset_n,
    input  logic [3:0]  reg_address,
    input  logic        reg_write,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        pll_en,
    output logic [1:0]  band,
    output logic [5:0]  pump_code,
    output logic        tune_hold,
    output logic [1:0]  tune_sel,
    output logic [3:0]  \program ,
    output logic        swallow,
    output logic        locked,
    output logic        lock_lost
);

    // 110 us, for the two-section low-pass on the oscillator feed's gate, 90 us at ss_hot
    localparam int BIAS_WAIT      = 8800;
    // tune_sel is registered and a count reaches the sequencer 2.5 cycles after its sample,
    // so four cycles are added to keep 2 us between a tap and the first sample of its window
    localparam int TAP_SETTLE     = 160 + 4;
    localparam int CAL_WINDOW     = 8192;
    localparam int CONFIRM_WINDOW = 256;
    localparam int RELEASE_WAIT   = 480;
    localparam logic [5:0] DESIGN_CODE = 6'd37;

    localparam logic [3:0] ADDRESS_CTRL       = 4'h0;
    localparam logic [3:0] ADDRESS_BAND       = 4'h1;
    localparam logic [3:0] ADDRESS_STATUS     = 4'h2;
    localparam logic [3:0] ADDRESS_COUNT      = 4'h3;
    localparam logic [3:0] ADDRESS_PUMP0      = 4'h4;
    localparam logic [3:0] ADDRESS_CAL_SELECT = 4'h8;
    localparam logic [3:0] ADDRESS_CAL        = 4'h9;

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        BIAS         = 4'd1,
        CAL_SETTLE   = 4'd2,
        CAL_COUNT    = 4'd3,
        PLAN         = 4'd4,
        HOLD_SETTLE  = 4'd5,
        CONFIRM      = 4'd6,
        RELEASE      = 4'd7,
        TRACK        = 4'd8,
        FAILED       = 4'd9,
        CONFIRM_PLAN = 4'd10
    } state_t;

    state_t        state;
    logic [1:0]    reset_sync;
    logic          ref_reset_n;
    logic [13:0]   timer;
    logic          enable;
    logic          run_swallow;
    logic          calibration_swallow;
    logic          plan_swallow;
    logic          override;
    logic [1:0]    override_band;
    logic [5:0]    pump [4];
    logic [167:0]  counts;
    logic [13:0]   last_count;
    logic [1:0]    cal_band;
    logic [1:0]    cal_tap;
    logic [1:0]    select_band;
    logic [1:0]    select_tap;
    logic [13:0]   window_start;
    logic [1:0]    tap;
    logic [1:0]    tap_previous;
    logic [9:0]    since_tap;
    logic          calibrated;
    logic          calibration_failed;
    logic          error;
    logic          stepped;
    logic          relock_pending;
    logic          plan_start;
    logic          plan_confirm;
    logic signed [20:0] drift;
    logic          resume;
    logic          recalibrating;
    logic          drift_large;
    logic          keep_seen;
    logic          lower_seen;
    logic          higher_seen;
    logic [5:0]    keep_code;
    logic [5:0]    lower_code;
    logic [5:0]    higher_code;
    logic [1:0]    lower_tap;
    logic [1:0]    higher_tap;

    logic [13:0]   count_fall;
    logic [13:0]   count_rise;
    logic          detector_locked;
    logic          slip;
    logic          plan_done;
    logic          plan_found;
    logic [1:0]    plan_band;
    logic [1:0]    plan_tap;
    logic [5:0]    plan_code;
    logic          code_write;
    logic [1:0]    code_band;
    logic [5:0]    code_value;
    logic [1:0]    code_tap;

    logic          write_ctrl;
    logic [5:0]    write_ratio;
    logic          ratio_legal;
    logic          start_request;
    logic          relock_request;
    logic          resume_request;
    logic [13:0]   window_count;
    logic          in_calibration;
    logic          relock_ready;
    logic [5:0]    pump_read;

    // reset release
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign ref_reset_n = reset_sync[1];

    div_counter counter (
        .reset_n     (reset_n),
        .ref_clk     (ref_clk),
        .ref_reset_n (ref_reset_n),
        .div_clk     (div_clk),
        .count_fall  (count_fall),
        .count_rise  (count_rise)
    );

    lock_detector detector (
        .ref_clk     (ref_clk),
        .ref_reset_n (ref_reset_n),
        .enable      (state == TRACK),
        .count_fall  (count_fall),
        .count_rise  (count_rise),
        .locked      (detector_locked),
        .slip        (slip)
    );

    band_planner planner (
        .ref_clk             (ref_clk),
        .ref_reset_n         (ref_reset_n),
        .start               (plan_start),
        .counts              (counts),
        .calibration_swallow (calibration_swallow),
        .run_swallow         (plan_swallow),
        .drift               (drift),
        .confirm             (plan_confirm),
        .done                (plan_done),
        .found               (plan_found),
        .best_band           (plan_band),
        .best_tap            (plan_tap),
        .best_code           (plan_code),
        .code_write          (code_write),
        .code_band           (code_band),
        .code_value          (code_value),
        .code_tap            (code_tap)
    );

    // register writes
    assign write_ctrl     = reg_write && reg_address == ADDRESS_CTRL;
    assign write_ratio    = reg_write_data[13:8];
    assign ratio_legal    = write_ratio == 6'd30 || write_ratio == 6'd31;
    assign start_request  = write_ctrl && ratio_legal && reg_write_data[0] && reg_write_data[1];
    assign relock_request = write_ctrl && ratio_legal && reg_write_data[0] && !reg_write_data[1]
                            && (reg_write_data[2] || write_ratio[0] != run_swallow);
    // enable without start after a disable, which plans from the stored counts once the bias has settled
    assign resume_request = write_ctrl && ratio_legal && reg_write_data[0] && !reg_write_data[1] && !enable;

    assign window_count   = count_fall - window_start;
    assign in_calibration = state == CAL_SETTLE || state == CAL_COUNT;
    assign relock_ready   = state == TRACK || state == FAILED || state == HOLD_SETTLE
                            || state == CONFIRM || state == RELEASE;

    // confirm window against the calibration
    function automatic logic [18:0] scale(input logic [13:0] count, input logic ratio);
        return ratio ? ({count, 5'b0} - 19'(count)) : ({count, 5'b0} - {count, 1'b0});
    endfunction

    function automatic logic [13:0] stored(input logic [167:0] table_counts, input logic [1:0] band_index,
                                           input logic [1:0] tap_index);
        return table_counts[14 * (3 * band_index + tap_index) +: 14];
    endfunction

    logic [18:0]        predicted;
    logic signed [27:0] measured;
    logic signed [27:0] offset;
    logic signed [20:0] offset_limited;
    logic [9:0]         confirm_count;
    logic               keep_now;
    logic               lower_now;
    logic               higher_now;
    logic [5:0]         keep_code_now;
    logic [5:0]         lower_code_now;
    logic [5:0]         higher_code_now;
    logic [1:0]         lower_tap_now;
    logic [1:0]         higher_tap_now;

    // The stored count depends only on the band, tap and counts, which hold for the whole wait and
    // window, so it is registered ahead of the window's end.
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            predicted <= '0;
            measured  <= '0;
        end else begin
            predicted <= scale(stored(counts, band, tap), calibration_swallow);
            measured  <= 28'({scale(last_count, run_swallow), 5'b0});
        end

    assign offset         = measured - 28'(predicted);
    assign offset_limited = offset > 28'sd262143 ? 21'sd262143 :
                            offset < -28'sd262143 ? -21'sd262143 : 21'(offset);
    // one count of the confirm window, in counts of 8192 cycles times N
    assign confirm_count  = run_swallow ? 10'(32 * 31) : 10'(32 * 30);

    // The planner writes a code only for a band whose moved crossing clears both outer taps by one
    // confirm count. Band 3's code comes in the cycle that ends the plan, so it is taken as it comes.
    assign keep_now        = keep_seen || (code_write && code_band == band);
    assign lower_now       = lower_seen || (code_write && band != 2'd3 && code_band == band + 2'd1);
    assign higher_now      = higher_seen || (code_write && band != 2'd0 && code_band == band - 2'd1);
    assign keep_code_now   = code_write && code_band == band ? code_value : keep_code;
    assign lower_code_now  = code_write && code_band == band + 2'd1 ? code_value : lower_code;
    assign higher_code_now = code_write && code_band == band - 2'd1 ? code_value : higher_code;
    assign lower_tap_now   = code_write && code_band == band + 2'd1 ? code_tap : lower_tap;
    assign higher_tap_now  = code_write && code_band == band - 2'd1 ? code_tap : higher_tap;

    // sequencer and registers
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state               <= IDLE;
            timer               <= '0;
            enable              <= 1'b0;
            run_swallow         <= 1'b1;
            calibration_swallow <= 1'b1;
            plan_swallow        <= 1'b1;
            override            <= 1'b0;
            override_band       <= '0;
            for (int i = 0; i < 4; i++)
                pump[i] <= DESIGN_CODE;
            counts              <= '0;
            last_count          <= '0;
            cal_band            <= '0;
            cal_tap             <= '0;
            select_band         <= '0;
            select_tap          <= '0;
            window_start        <= '0;
            band                <= '0;
            tap                 <= 2'd1;
            tune_hold           <= 1'b1;
            calibrated          <= 1'b0;
            calibration_failed  <= 1'b0;
            error               <= 1'b0;
            stepped             <= 1'b0;
            relock_pending      <= 1'b0;
            plan_start          <= 1'b0;
            plan_confirm        <= 1'b0;
            drift               <= '0;
            resume              <= 1'b0;
            recalibrating       <= 1'b0;
            drift_large         <= 1'b0;
            keep_seen           <= 1'b0;
            lower_seen          <= 1'b0;
            higher_seen         <= 1'b0;
            keep_code           <= '0;
            lower_code          <= '0;
            higher_code         <= '0;
            lower_tap           <= 2'd1;
            higher_tap          <= 2'd1;
            lock_lost           <= 1'b0;
        end else begin
            plan_start <= 1'b0;
            timer      <= timer + 14'd1;

            // CTRL, BAND, STATUS, PUMP and CAL_SELECT
            // a write with enable low turns the loop off whatever its N
            if (write_ctrl) begin
                if (ratio_legal) begin
                    enable      <= reg_write_data[0];
                    run_swallow <= write_ratio[0];
                end else begin
                    error <= 1'b1;
                    if (!reg_write_data[0])
                        enable <= 1'b0;
                end
            end
            if (reg_write && reg_address == ADDRESS_BAND) begin
                override_band <= reg_write_data[1:0];
                override      <= reg_write_data[4];
            end
            if (reg_write && reg_address == ADDRESS_STATUS) begin
                if (reg_write_data[1])
                    lock_lost <= 1'b0;
                if (reg_write_data[3])
                    error <= 1'b0;
            end
            if (reg_write && reg_address[3:2] == ADDRESS_PUMP0[3:2])
                pump[reg_address[1:0]] <= reg_write_data[5:0];
            if (code_write && state == PLAN)
                pump[code_band] <= code_value;
            if (reg_write && reg_address == ADDRESS_CAL_SELECT) begin
                select_tap  <= reg_write_data[1:0];
                select_band <= reg_write_data[5:4];
            end

            if (slip)
                lock_lost <= 1'b1;

            if (relock_request && !relock_ready)
                relock_pending <= 1'b1;

            if (write_ctrl && !reg_write_data[0]) begin
                // the bias is dropped, so an unfinished calibration is void
                state     <= IDLE;
                tune_hold <= 1'b1;
                tap       <= 2'd1;
                if (in_calibration)
                    calibrated <= 1'b0;
                relock_pending <= 1'b0;
                resume         <= 1'b0;
                recalibrating  <= 1'b0;
            end else if (start_request) begin
                state              <= BIAS;
                timer              <= '0;
                tune_hold          <= 1'b1;
                tap                <= 2'd1;
                calibrated         <= 1'b0;
                calibration_failed <= 1'b0;
                lock_lost          <= 1'b0;
                stepped            <= 1'b0;
                relock_pending     <= 1'b0;
                resume             <= 1'b0;
                recalibrating      <= 1'b0;
            end else if (resume_request && (calibrated || override)) begin
                state          <= BIAS;
                timer          <= '0;
                tune_hold      <= 1'b1;
                tap            <= 2'd1;
                stepped        <= 1'b0;
                relock_pending <= 1'b0;
                resume         <= 1'b1;
                recalibrating  <= 1'b0;
            end else if (relock_request && relock_ready && (calibrated || override)) begin
                tune_hold     <= 1'b1;
                stepped       <= 1'b0;
                recalibrating <= 1'b0;
                if (override) begin
                    band  <= override_band;
                    tap   <= 2'd1;
                    timer <= '0;
                    state <= HOLD_SETTLE;
                end else begin
                    plan_swallow <= write_ratio[0];
                    drift        <= '0;
                    plan_start   <= 1'b1;
                    state        <= PLAN;
                end
            end else begin
                case (state)
                    IDLE: begin
                        tune_hold <= 1'b1;
                        tap       <= 2'd1;
                    end

                    BIAS:
                        if (timer == 14'(BIAS_WAIT - 1)) begin
                            timer  <= '0;
                            resume <= 1'b0;
                            if (override) begin
                                band           <= override_band;
                                tap            <= 2'd1;
                                relock_pending <= 1'b0;
                                state          <= HOLD_SETTLE;
                            end else if (resume) begin
                                plan_swallow   <= run_swallow;
                                drift          <= '0;
                                plan_start     <= 1'b1;
                                relock_pending <= 1'b0;
                                state          <= PLAN;
                            end else begin
                                calibration_swallow <= run_swallow;
                                cal_band <= '0;
                                cal_tap  <= '0;
                                band     <= '0;
                                tap      <= '0;
                                state    <= CAL_SETTLE;
                            end
                        end

                    // three taps of every band
                    CAL_SETTLE:
                        if (timer == 14'(TAP_SETTLE - 1)) begin
                            timer        <= '0;
                            window_start <= count_fall;
                            state        <= CAL_COUNT;
                        end

                    CAL_COUNT:
                        if (timer == 14'(CAL_WINDOW - 1)) begin
                            timer      <= '0;
                            last_count <= window_count[13:0];
                            counts[14 * (3 * cal_band + cal_tap) +: 14] <= window_count[13:0];
                            if (cal_tap != 2'd2) begin
                                cal_tap <= cal_tap + 2'd1;
                                tap     <= cal_tap + 2'd1;
                                state   <= CAL_SETTLE;
                            end else if (cal_band != 2'd3) begin
                                cal_band <= cal_band + 2'd1;
                                cal_tap  <= '0;
                                band     <= cal_band + 2'd1;
                                tap      <= '0;
                                state    <= CAL_SETTLE;
                            end else begin
                                calibrated     <= 1'b1;
                                tap            <= 2'd1;
                                plan_swallow   <= run_swallow;
                                drift          <= '0;
                                plan_start     <= 1'b1;
                                relock_pending <= 1'b0;
                                state          <= PLAN;
                            end
                        end

                    // band choice from the stored counts
                    PLAN:
                        if (plan_done) begin
                            timer <= '0;
                            if (relock_pending) begin
                                relock_pending <= 1'b0;
                                plan_swallow   <= run_swallow;
                                drift          <= '0;
                                plan_start     <= 1'b1;
                            end else if (plan_found) begin
                                calibration_failed <= 1'b0;
                                band  <= plan_band;
                                tap   <= plan_tap;
                                state <= HOLD_SETTLE;
                            end else begin
                                calibration_failed <= 1'b1;
                                tap   <= 2'd1;
                                state <= FAILED;
                            end
                        end

                    HOLD_SETTLE:
                        if (timer == 14'(TAP_SETTLE - 1)) begin
                            timer        <= '0;
                            window_start <= count_fall;
                            if (override)
                                state <= RELEASE;
                            else
                                state <= CONFIRM;
                        end

                    // the window's count is scaled in the two cycles after it ends
                    CONFIRM:
                        if (timer == 14'(CONFIRM_WINDOW - 1))
                            last_count <= window_count[13:0];
                        else if (timer == 14'(CONFIRM_WINDOW + 1)) begin
                            timer        <= '0;
                            drift        <= offset_limited;
                            drift_large  <= offset > 28'(confirm_count) || offset < -28'(confirm_count);
                            keep_seen    <= 1'b0;
                            lower_seen   <= 1'b0;
                            higher_seen  <= 1'b0;
                            plan_start   <= 1'b1;
                            plan_confirm <= 1'b1;
                            state        <= CONFIRM_PLAN;
                        end

                    // keep the band, step to a neighbour or calibrate again, on the crossings moved by the drift
                    CONFIRM_PLAN: begin
                        keep_seen   <= keep_now;
                        lower_seen  <= lower_now;
                        higher_seen <= higher_now;
                        keep_code   <= keep_code_now;
                        lower_code  <= lower_code_now;
                        higher_code <= higher_code_now;
                        lower_tap   <= lower_tap_now;
                        higher_tap  <= higher_tap_now;
                        if (plan_done) begin
                            drift        <= '0;
                            plan_confirm <= 1'b0;
                            if (relock_pending) begin
                                relock_pending <= 1'b0;
                                plan_swallow   <= run_swallow;
                                plan_start     <= 1'b1;
                                state          <= PLAN;
                            end else if (keep_now) begin
                                if (drift_large)
                                    pump[band] <= keep_code_now;
                                state <= RELEASE;
                            end else if (lower_now && (!drift[20] || !higher_now)) begin
                                band              <= band + 2'd1;
                                tap               <= lower_tap_now;
                                pump[band + 2'd1] <= lower_code_now;
                                stepped           <= 1'b1;
                                state             <= RELEASE;
                            end else if (higher_now) begin
                                band              <= band - 2'd1;
                                tap               <= higher_tap_now;
                                pump[band - 2'd1] <= higher_code_now;
                                stepped           <= 1'b1;
                                state             <= RELEASE;
                            end else if (recalibrating) begin
                                calibration_failed <= 1'b1;
                                tap                <= 2'd1;
                                state              <= FAILED;
                            end else begin
                                // neither band nor neighbour clears its taps: all four bands again
                                recalibrating       <= 1'b1;
                                timer               <= '0;
                                calibration_swallow <= run_swallow;
                                cal_band            <= '0;
                                cal_tap             <= '0;
                                band                <= '0;
                                tap                 <= '0;
                                state               <= CAL_SETTLE;
                            end
                        end
                    end

                    // C1 follows tune through R, so the loop is released only after five R*C1
                    RELEASE:
                        if (since_tap >= 10'(RELEASE_WAIT - 1)) begin
                            tune_hold <= 1'b0;
                            state     <= TRACK;
                        end

                    TRACK, FAILED: ;

                    default:
                        state <= IDLE;
                endcase
            end
        end

    // cycles since tune last moved
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            tap_previous <= 2'd1;
            since_tap    <= '0;
        end else begin
            tap_previous <= tap;
            if (!tune_hold || tap != tap_previous)
                since_tap <= '0;
            else if (since_tap != '1)
                since_tap <= since_tap + 10'd1;
        end

    // outputs to the analog
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            pump_code <= DESIGN_CODE;
            tune_sel  <= 2'b01;
            swallow   <= 1'b1;
            locked    <= 1'b0;
        end else begin
            pump_code <= pump[band];
            tune_sel  <= tap;
            swallow   <= in_calibration ? calibration_swallow : run_swallow;
            locked    <= detector_locked && state == TRACK;
        end

    assign pll_en  = enable;
    assign \program  = 4'd15;

    // register reads
    assign pump_read = pump[reg_address[1:0]];

    always_comb begin
        reg_read_data = '0;
        case (reg_address)
            ADDRESS_CTRL:       reg_read_data = {2'b00, run_swallow ? 6'd31 : 6'd30, 7'b0, enable};
            ADDRESS_BAND:       reg_read_data = {6'b0, override_band, 3'b0, override, 2'b0, band};
            ADDRESS_STATUS:     reg_read_data = {4'b0, state, 2'b0, stepped, calibrated,
                                                 error, calibration_failed, lock_lost, locked};
            ADDRESS_COUNT:      reg_read_data = {2'b0, last_count};
            4'h4, 4'h5, 4'h6, 4'h7:
                                reg_read_data = {10'b0, pump_read};
            ADDRESS_CAL_SELECT: reg_read_data = {10'b0, select_band, 2'b0, select_tap};
            ADDRESS_CAL:        reg_read_data = select_tap == 2'd3 ? '0
                                                : {2'b0, stored(counts, select_band, select_tap)};
            default:            reg_read_data = '0;
        endcase
    end

endmodule
