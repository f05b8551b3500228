module jamclk_seq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic [1:0] mode,
    input  logic       auto_recal,
    input  logic [4:0] band_manual,
    input  logic [9:0] dcode_manual,
    input  logic       restart,
    input  logic       mode_change,

    input  logic       div4_s,
    input  logic       early_s,
    input  logic       inwin_s,
    input  logic       vlo_s,
    input  logic       vhi_s,
    input  logic       missing_s,
    input  logic       inj_present,

    output logic       count_enable,
    input  logic [8:0] count,
    input  logic       count_done_s,
    output logic       heartbeat,

    output logic       en,
    output logic [4:0] band,
    output logic       preset,
    output logic       hold_next,
    output logic       inj_next,
    output logic       track_next,
    output logic [9:0] dcode_next,

    output logic       lock,
    output logic       inj_lock,
    output logic       fallback,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       band_fail,
    output logic       ref_lost,
    output logic       watching,
    output logic [3:0] state
);
    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        BIAS     = 4'd1,
        SEARCH   = 4'd2,
        ACQUIRE  = 4'd3,
        CAL      = 4'd4,
        RUN      = 4'd5,
        FALLBACK = 4'd6,
        STEP     = 4'd7,
        REFLOST  = 4'd8
    } state_t;

    typedef enum logic [2:0] {SETTLE, COUNT, COLLECT, CHOOSE, LAND} search_phase_t;
    typedef enum logic [2:0] {FIRST, WALK, TRY, FINE, WAIT} cal_phase_t;

    localparam logic [1:0] MODE_INJECTION = 2'd0;
    localparam logic [1:0] MODE_FALLBACK = 2'd1;
    localparam logic [1:0] MODE_MANUAL = 2'd2;

    localparam int BIAS_TOGGLES = 8;
    localparam int PRESET_SETTLE = 512;
    localparam int BAND_SETTLE = 16;
    localparam int WINDOW = 256;
    localparam int TARGET = 64;
    localparam int DONE_TIMEOUT = 128;
    localparam int LOCK_CYCLES = 64;
    localparam int ACQUIRE_LIMIT = 1500;
    localparam int CAL_WAIT = 16;
    localparam int CAL_SAMPLES = 16;
    localparam int RAIL_CYCLES = 16;
    localparam logic [9:0] DCODE_START = 10'd512;

    state_t        st;
    search_phase_t search_phase;
    cal_phase_t    cal_phase;
    cal_phase_t    cal_after_wait;

    logic [10:0] timer;
    logic [9:0]  preset_time;
    logic        preset_ok;

    // bias wait
    logic       div4_last;
    logic [3:0] toggles;

    // band search
    logic [2:0] bit_index;
    logic [1:0] search_final;
    logic [4:0] base;
    logic [4:0] trial;
    logic       kept_valid;
    logic [8:0] kept_count;
    logic       above_valid;
    logic [4:0] above_band;
    logic [8:0] above_count;
    logic       done_last;
    logic [8:0] measured;
    logic [8:0] below_distance;
    logic [8:0] above_distance;

    // acquire and lock
    logic       retried;
    logic       fallback_path;
    logic [6:0] lock_run;
    logic [7:0] inwin_history;
    logic [3:0] misses;
    logic [4:0] low_run;
    logic [4:0] high_run;
    logic       rail;
    logic       step_up;
    logic       moved_up;
    logic       after_step;
    logic       retreat;

    // calibration
    logic [2:0] stride;
    logic       walk_up;
    logic       last_early;
    logic [1:0] fine_bit;
    logic [4:0] early_votes;
    logic       majority;
    logic [7:0] coarse_next;

    // run: gating and trim
    logic [3:0] slot;
    logic [3:0] edge_slot;
    logic [3:0] gate_slot;
    logic [7:0] lfsr;
    logic [3:0] pulse_pipe;
    logic [7:0] trim_samples;
    logic [8:0] trim_early;

    logic [3:0] beat_count;

    assign state = st;
    assign watching = st == ACQUIRE || st == CAL || st == RUN || st == FALLBACK || st == STEP || st == REFLOST;
    // the window watch rests after band_fail, since a step there would only move a loop that cannot acquire
    assign rail = mode != MODE_MANUAL && !band_fail && (low_run == 5'(RAIL_CYCLES) || high_run == 5'(RAIL_CYCLES));
    assign heartbeat = beat_count[3];
    assign preset_ok = preset_time == 10'(PRESET_SETTLE - 1);
    assign majority = early_votes > 5'(CAL_SAMPLES / 2);
    assign edge_slot = slot + 4'd1;
    assign measured = (search_phase == COLLECT && timer == 11'(DONE_TIMEOUT)) ? 9'd0 : count;
    assign below_distance = kept_count > 9'(TARGET) ? kept_count - 9'(TARGET) : 9'(TARGET) - kept_count;
    assign above_distance = above_count > 9'(TARGET) ? above_count - 9'(TARGET) : 9'(TARGET) - above_count;

    always_comb
        case (search_final)
            2'd1: trial = 5'd0;
            2'd2: trial = base + 5'd1;
            default: trial = base | (5'd1 << bit_index);
        endcase

    assign coarse_next = walk_up ? {1'b0, dcode_next[9:3]} + {5'd0, stride}
                                 : {1'b0, dcode_next[9:3]} - {5'd0, stride};

    // free-running heartbeat for the missing-reference watch
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            beat_count <= '0;
        else
            beat_count <= beat_count + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            preset_time <= '0;
        else if (!preset)
            preset_time <= '0;
        else if (!preset_ok)
            preset_time <= preset_time + 10'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            pulse_pipe <= '0;
        else
            pulse_pipe <= {pulse_pipe[2:0], inj_present};

    // vctrl window and loss-of-lock watches of run and fallback
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            inwin_history <= '1;
            low_run <= '0;
            high_run <= '0;
        end else if (st == RUN || st == FALLBACK) begin
            inwin_history <= lock ? {inwin_history[6:0], inwin_s} : '1;
            low_run <= vlo_s ? (low_run == 5'(RAIL_CYCLES) ? low_run : low_run + 5'd1) : 5'd0;
            high_run <= vhi_s ? (high_run == 5'(RAIL_CYCLES) ? high_run : high_run + 5'd1) : 5'd0;
        end else begin
            inwin_history <= '1;
            low_run <= '0;
            high_run <= '0;
        end

    // band search from the top bit, under preset
    task automatic begin_search();
        st <= SEARCH;
        search_phase <= SETTLE;
        search_final <= 2'd0;
        bit_index <= 3'd4;
        base <= '0;
        kept_valid <= 1'b0;
        above_valid <= 1'b0;
        timer <= '0;
        preset <= 1'b1;
        after_step <= 1'b0;
        retreat <= 1'b0;
    endtask

    // lock and injection go off on the cycle the step starts, and the band moves 4 cycles later
    task automatic begin_step(input logic up, input logic back);
        st <= STEP;
        step_up <= up;
        retreat <= back;
        timer <= '0;
        lock <= 1'b0;
        inj_lock <= 1'b0;
        inj_next <= 1'b0;
        track_next <= 1'b0;
        hold_next <= 1'b1;
    endtask

    // plain PLL at the band in use, lock cleared until the detector shows it again
    task automatic enter_fallback();
        st <= FALLBACK;
        fallback <= 1'b1;
        fallback_path <= 1'b1;
        lock <= 1'b0;
        inj_lock <= 1'b0;
        preset <= 1'b0;
        hold_next <= 1'b0;
        inj_next <= 1'b0;
        track_next <= 1'b0;
        lock_run <= '0;
    endtask

    task automatic begin_calibration();
        st <= CAL;
        cal_phase <= FIRST;
    endtask

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= IDLE;
            search_phase <= SETTLE;
            cal_phase <= FIRST;
            cal_after_wait <= FIRST;
            timer <= '0;
            div4_last <= 1'b0;
            toggles <= '0;
            bit_index <= 3'd4;
            search_final <= 2'd0;
            base <= '0;
            kept_valid <= 1'b0;
            kept_count <= '0;
            above_valid <= 1'b0;
            above_band <= '0;
            above_count <= '0;
            done_last <= 1'b0;
            retried <= 1'b0;
            fallback_path <= 1'b0;
            lock_run <= '0;
            step_up <= 1'b0;
            moved_up <= 1'b0;
            after_step <= 1'b0;
            retreat <= 1'b0;
            stride <= 3'd4;
            walk_up <= 1'b0;
            last_early <= 1'b0;
            fine_bit <= 2'd2;
            early_votes <= '0;
            slot <= '0;
            gate_slot <= 4'd4;
            lfsr <= 8'h5a;
            trim_samples <= '0;
            trim_early <= '0;
            count_enable <= 1'b0;
            en <= 1'b0;
            band <= 5'd16;
            preset <= 1'b1;
            hold_next <= 1'b0;
            inj_next <= 1'b0;
            track_next <= 1'b0;
            dcode_next <= DCODE_START;
            lock <= 1'b0;
            inj_lock <= 1'b0;
            fallback <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            band_fail <= 1'b0;
            ref_lost <= 1'b0;
        end else begin
            div4_last <= div4_s;

            if (!start) begin
                st <= IDLE;
                en <= 1'b0;
                preset <= 1'b1;
                hold_next <= 1'b0;
                inj_next <= 1'b0;
                track_next <= 1'b0;
                count_enable <= 1'b0;
                lock <= 1'b0;
                inj_lock <= 1'b0;
                toggles <= '0;

            end else if (restart && st != IDLE && st != BIAS) begin
                begin_search();
                count_enable <= 1'b0;
                hold_next <= 1'b0;
                inj_next <= 1'b0;
                track_next <= 1'b0;
                lock <= 1'b0;
                inj_lock <= 1'b0;
                fallback <= mode == MODE_FALLBACK;
                fallback_path <= mode == MODE_FALLBACK;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                band_fail <= 1'b0;
                ref_lost <= 1'b0;
                retried <= 1'b0;

            end else if (missing_s && watching && st != REFLOST) begin
                st <= REFLOST;
                ref_lost <= 1'b1;
                lock <= 1'b0;
                inj_lock <= 1'b0;
                fallback <= 1'b1;
                fallback_path <= 1'b1;
                preset <= 1'b0;
                hold_next <= 1'b1;
                inj_next <= 1'b0;
                track_next <= 1'b0;

            end else
                case (st)
                    IDLE: begin
                        toggles <= '0;
                        st <= BIAS;
                        en <= 1'b1;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        band_fail <= 1'b0;
                        ref_lost <= 1'b0;
                        retried <= 1'b0;
                        after_step <= 1'b0;
                        retreat <= 1'b0;
                        fallback <= mode == MODE_FALLBACK;
                        fallback_path <= mode == MODE_FALLBACK;
                    end

                    // wait for div4 to run, which shows that vcc is up
                    BIAS:
                        if (toggles == 4'(BIAS_TOGGLES))
                            begin_search();
                        else if (div4_s != div4_last)
                            toggles <= toggles + 4'd1;

                    SEARCH:
                        case (search_phase)
                            SETTLE:
                                if (!preset_ok)
                                    timer <= '0;
                                else begin
                                    band <= mode == MODE_MANUAL ? band_manual : trial;
                                    timer <= timer + 11'd1;
                                    if (timer == 11'(BAND_SETTLE)) begin
                                        timer <= '0;
                                        if (mode == MODE_MANUAL) begin
                                            st <= ACQUIRE;
                                            preset <= 1'b0;
                                            lock_run <= '0;
                                        end else begin
                                            search_phase <= COUNT;
                                            count_enable <= 1'b1;
                                        end
                                    end
                                end

                            COUNT: begin
                                timer <= timer + 11'd1;
                                if (timer == 11'(WINDOW - 1)) begin
                                    count_enable <= 1'b0;
                                    done_last <= count_done_s;
                                    timer <= '0;
                                    search_phase <= COLLECT;
                                end
                            end

                            // the count is read once the done toggle shows that the counter has stopped
                            COLLECT: begin
                                timer <= timer + 11'd1;
                                if (count_done_s != done_last || timer == 11'(DONE_TIMEOUT)) begin
                                    timer <= '0;
                                    search_phase <= SETTLE;
                                    case (search_final)
                                        2'd0: begin
                                            if (measured <= 9'(TARGET)) begin
                                                base <= trial;
                                                kept_valid <= 1'b1;
                                                kept_count <= measured;
                                            end else begin
                                                above_valid <= 1'b1;
                                                above_band <= trial;
                                                above_count <= measured;
                                            end
                                            if (bit_index == 3'd0)
                                                search_phase <= CHOOSE;
                                            else
                                                bit_index <= bit_index - 3'd1;
                                        end
                                        2'd1: begin
                                            kept_valid <= 1'b1;
                                            kept_count <= measured;
                                            search_phase <= CHOOSE;
                                        end
                                        default: begin
                                            above_valid <= 1'b1;
                                            above_band <= trial;
                                            above_count <= measured;
                                            search_phase <= CHOOSE;
                                        end
                                    endcase
                                end
                            end

                            // nearer of the last band at or below 64 and the one above it
                            CHOOSE: begin
                                search_phase <= SETTLE;
                                if (!kept_valid)
                                    search_final <= 2'd1;
                                else if (base != 5'd31 && !(above_valid && above_band == base + 5'd1))
                                    search_final <= 2'd2;
                                else begin
                                    if (base != 5'd31 && above_distance < below_distance)
                                        band <= base + 5'd1;
                                    else
                                        band <= base;
                                    search_phase <= LAND;
                                    timer <= '0;
                                end
                            end

                            // preset stays on while the ring settles in the chosen band
                            LAND: begin
                                timer <= timer + 11'd1;
                                if (timer == 11'(BAND_SETTLE)) begin
                                    st <= ACQUIRE;
                                    preset <= 1'b0;
                                    timer <= '0;
                                    lock_run <= '0;
                                end
                            end

                            default: search_phase <= SETTLE;
                        endcase

                    ACQUIRE: begin
                        preset <= 1'b0;
                        hold_next <= 1'b0;
                        inj_next <= 1'b0;
                        track_next <= 1'b0;
                        timer <= timer + 11'd1;
                        lock_run <= inwin_s ? lock_run + 7'd1 : 7'd0;
                        if (lock_run == 7'(LOCK_CYCLES - 1) && inwin_s) begin
                            retried <= 1'b0;
                            after_step <= 1'b0;
                            timer <= '0;
                            if (mode == MODE_MANUAL) begin
                                st <= RUN;
                                dcode_next <= dcode_manual;
                                lock <= 1'b1;
                                inj_lock <= 1'b1;
                            end else if (mode == MODE_INJECTION && (!fallback_path || (auto_recal && !cal_fail)))
                                begin_calibration();
                            else begin
                                st <= FALLBACK;
                                fallback <= 1'b1;
                                lock <= 1'b1;
                            end
                        end else if (timer == 11'(ACQUIRE_LIMIT - 1)) begin
                            // After a band step the clock is live, so the bands are not searched again: the
                            // loop keeps the slower of the two bands, since the faster one was left at its rail.
                            timer <= '0;
                            if (after_step) begin
                                band_fail <= 1'b1;
                                after_step <= 1'b0;
                                if (moved_up) begin
                                    begin_step(1'b0, 1'b1);
                                    fallback <= 1'b1;
                                    fallback_path <= 1'b1;
                                end else
                                    enter_fallback();
                            end else if (!retried) begin
                                retried <= 1'b1;
                                begin_search();
                            end else begin
                                band_fail <= 1'b1;
                                enter_fallback();
                            end
                        end
                    end

                    CAL: begin
                        hold_next <= 1'b1;
                        inj_next <= 1'b1;
                        track_next <= 1'b0;
                        lock <= 1'b0;
                        inj_lock <= 1'b0;
                        case (cal_phase)
                            FIRST: begin
                                dcode_next <= DCODE_START;
                                stride <= 3'd4;
                                timer <= '0;
                                early_votes <= '0;
                                cal_done <= 1'b0;
                                cal_phase <= WAIT;
                                cal_after_wait <= FIRST;
                            end

                            // 16 cycles to settle, then 16 samples of early
                            WAIT: begin
                                timer <= timer + 11'd1;
                                if (timer >= 11'(CAL_WAIT))
                                    early_votes <= early_votes + {4'd0, early_s};
                                if (timer == 11'(CAL_WAIT + CAL_SAMPLES - 1)) begin
                                    timer <= '0;
                                    cal_phase <= cal_after_wait;
                                    if (cal_after_wait == FIRST) begin
                                        walk_up <= early_votes + {4'd0, early_s} > 5'(CAL_SAMPLES / 2);
                                        last_early <= early_votes + {4'd0, early_s} > 5'(CAL_SAMPLES / 2);
                                        cal_phase <= TRY;
                                    end
                                end
                            end

                            WALK: begin
                                early_votes <= '0;
                                if (majority == last_early)
                                    cal_phase <= TRY;
                                else if (stride == 3'd1) begin
                                    // the zero lies between this code and the last, and fine delay is added to the early one
                                    if (!majority)
                                        dcode_next <= {dcode_next[9:3] - 7'd1, 3'b100};
                                    else
                                        dcode_next <= {dcode_next[9:3], 3'b100};
                                    fine_bit <= 2'd2;
                                    cal_phase <= WAIT;
                                    cal_after_wait <= FINE;
                                end else begin
                                    stride <= stride >> 1;
                                    walk_up <= ~walk_up;
                                    last_early <= majority;
                                    cal_phase <= TRY;
                                end
                            end

                            // bounds before each step: a blocked stride is halved, and a blocked single step fails
                            TRY:
                                if (coarse_next <= 8'd127) begin
                                    dcode_next <= {coarse_next[6:0], 3'b000};
                                    early_votes <= '0;
                                    cal_phase <= WAIT;
                                    cal_after_wait <= WALK;
                                end else if (stride != 3'd1)
                                    stride <= stride >> 1;
                                else begin
                                    cal_fail <= 1'b1;
                                    enter_fallback();
                                end

                            FINE: begin
                                early_votes <= '0;
                                if (!majority)
                                    dcode_next[{2'd0, fine_bit}] <= 1'b0;
                                if (fine_bit == 2'd0) begin
                                    st <= RUN;
                                    cal_done <= 1'b1;
                                    fallback <= 1'b0;
                                    fallback_path <= 1'b0;
                                    lock <= 1'b1;
                                    inj_lock <= 1'b1;
                                    slot <= '0;
                                    trim_samples <= '0;
                                    trim_early <= '0;
                                end else begin
                                    fine_bit <= fine_bit - 2'd1;
                                    dcode_next[{2'd0, fine_bit - 2'd1}] <= 1'b1;
                                    cal_phase <= WAIT;
                                    cal_after_wait <= FINE;
                                end
                            end

                            default: cal_phase <= FIRST;
                        endcase

                        if (mode == MODE_FALLBACK)
                            enter_fallback();
                    end

                    RUN: begin
                        track_next <= 1'b1;
                        slot <= slot + 4'd1;
                        if (slot == 4'd15) begin
                            gate_slot <= {1'b0, lfsr[2:0]} + 4'd4;
                            lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
                        end

                        // one pulse in 16 left out; the pump opens for the tracking pulse two edges later,
                        // which takes its sign from the early of the free-running cycle
                        inj_next <= edge_slot != gate_slot;
                        hold_next <= edge_slot != gate_slot + 4'd2;
                        if (mode == MODE_MANUAL)
                            dcode_next <= dcode_manual;

                        // background trim from injected cycles
                        if (pulse_pipe[3] && mode == MODE_INJECTION) begin
                            trim_samples <= trim_samples + 8'd1;
                            trim_early <= trim_early + {8'd0, early_s};
                            if (trim_samples == 8'd255) begin
                                trim_samples <= '0;
                                trim_early <= '0;
                                if (trim_early + {8'd0, early_s} > 9'd128) begin
                                    if (dcode_next == 10'd1023)
                                        st <= CAL;
                                    else
                                        dcode_next <= dcode_next + 10'd1;
                                end else if (trim_early + {8'd0, early_s} < 9'd128) begin
                                    if (dcode_next == 10'd0)
                                        st <= CAL;
                                    else
                                        dcode_next <= dcode_next - 10'd1;
                                end
                                cal_phase <= FIRST;
                            end
                        end

                        if (rail)
                            begin_step(high_run == 5'(RAIL_CYCLES), 1'b0);
                        else if (mode == MODE_FALLBACK || misses >= 4'd4)
                            enter_fallback();
                        else if (mode_change && mode == MODE_INJECTION)
                            begin_calibration();
                    end

                    FALLBACK: begin
                        preset <= 1'b0;
                        hold_next <= 1'b0;
                        inj_next <= 1'b0;
                        track_next <= 1'b0;

                        // a change to mode 0 calibrates at once if the loop is locked, otherwise after the relock
                        if (rail)
                            begin_step(high_run == 5'(RAIL_CYCLES), 1'b0);
                        else if (lock && mode == MODE_INJECTION && !fallback_path)
                            begin_calibration();
                        else if (!lock) begin
                            lock_run <= inwin_s ? lock_run + 7'd1 : 7'd0;
                            if (lock_run == 7'(LOCK_CYCLES - 1) && inwin_s) begin
                                if (mode == MODE_INJECTION && (!fallback_path || (auto_recal && !cal_fail)))
                                    begin_calibration();
                                else
                                    lock <= 1'b1;
                            end
                        end else if (misses >= 4'd4) begin
                            lock <= 1'b0;
                            lock_run <= '0;
                        end
                    end

                    STEP: begin
                        hold_next <= 1'b1;
                        inj_next <= 1'b0;
                        track_next <= 1'b0;
                        preset <= step_up | retreat;

                        // a faster band waits at count 4 until preset has settled
                        if (timer != 11'd4 || !step_up || preset_ok)
                            timer <= timer + 11'd1;
                        if (timer == 11'd4 && (!step_up || preset_ok)) begin
                            moved_up <= 1'b0;
                            if (step_up && band != 5'd31) begin
                                band <= band + 5'd1;
                                moved_up <= 1'b1;
                            end else if (!step_up && band != 5'd0)
                                band <= band - 5'd1;
                            else
                                band_fail <= 1'b1;
                        end
                        if (timer == 11'(4 + BAND_SETTLE)) begin
                            timer <= '0;
                            if (retreat)
                                enter_fallback();
                            else begin
                                st <= ACQUIRE;
                                preset <= 1'b0;
                                hold_next <= 1'b0;
                                lock_run <= '0;
                                retried <= 1'b0;
                                after_step <= 1'b1;
                            end
                            retreat <= 1'b0;
                        end
                    end

                    // hold stays on until div4 sees the reference again
                    REFLOST: begin
                        hold_next <= 1'b1;
                        inj_next <= 1'b0;
                        track_next <= 1'b0;
                        preset <= 1'b0;
                        if (!missing_s) begin
                            st <= FALLBACK;
                            hold_next <= 1'b0;
                            lock_run <= '0;
                        end
                    end

                    default: st <= IDLE;
                endcase

            // A change between modes 0 and 1 takes effect in every state after idle. It keeps the band and
            // vctrl, and a change to mode 0 asks for a new calibration once the loop is locked.
            if (start && mode_change && st != IDLE) begin
                fallback_path <= mode == MODE_FALLBACK;
                if (mode == MODE_FALLBACK)
                    fallback <= 1'b1;
                else begin
                    cal_fail <= 1'b0;
                    if (st == BIAS || st == SEARCH)
                        fallback <= 1'b0;
                end
            end
        end

    always_comb begin
        misses = '0;
        for (int i = 0; i < 8; i++)
            misses = misses + {3'd0, ~inwin_history[i]};
    end
endmodule
