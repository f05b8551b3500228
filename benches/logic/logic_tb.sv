`timescale 1ps / 1fs

module logic_tb;
    import logic_fits::*;

    localparam int IDLE = 0, BIAS = 1, SEARCH = 2, ACQUIRE = 3, CAL = 4, RUN = 5, FALLBACK = 6, STEP = 7, REFLOST = 8;
    localparam int CYCLE = 8000;
    localparam real REF_PERIOD_TB = 8e-9;

    logic        ref_clk;
    logic        rst_n;
    logic [2:0]  addr;
    logic [15:0] wdata;
    logic        write;
    logic [15:0] rdata;
    logic        div4, early, inwin, vlo, vhi;
    logic        en;
    logic [4:0]  band;
    logic [5:0]  n;
    logic [9:0]  dcode;
    logic        preset, hold, inj_en, track, lock, fallback;

    jamclk_ctrl dut (.*);

    loop_model model (
        .ref_clk, .en, .band, .n, .dcode, .preset, .hold, .inj_en, .track,
        .div4, .early, .inwin, .vlo, .vhi
    );

    // reference source
    bit  ref_stopped;
    int  phase_hit;

    initial begin
        ref_clk = 1'b0;
        forever begin
            if (ref_stopped)
                #1000;
            else begin
                #(CYCLE / 2) ref_clk = 1'b1;
                #(CYCLE / 2) ref_clk = 1'b0;
                if (phase_hit != 0) begin
                    #(phase_hit);
                    phase_hit = 0;
                end
            end
        end
    end

    // bookkeeping
    string case_name;
    int    cases;
    int    failures;
    int    case_failures;
    string misses;
    int    states [$];
    bit    in_case;

    task automatic figure(input string name, input real value, input int digits);
        $display("logic.figure %s %s", name, $sformatf($sformatf("%%0.%0df", digits), value));
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("logic.fail %s: %s (at %0.3f us)", case_name, message, $realtime * 1e-6);
        end
    endtask

    function automatic int state_now();
        return int'(dut.seq.st);
    endfunction

    // wanted is a string of state numbers, one hex digit each
    function automatic bit visited_in_order(input string wanted);
        int position = 0;
        foreach (states[i])
            if (position < wanted.len() && states[i] == int'(wanted[position]) - 48)
                position++;
        return position == wanted.len();
    endfunction

    function automatic bit visited(input int wanted);
        foreach (states[i])
            if (states[i] == wanted)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int times_entered(input int wanted);
        int total = 0;
        foreach (states[i])
            if (states[i] == wanted)
                total++;
        return total;
    endfunction

    always @(dut.seq.st)
        if (in_case)
            states.push_back(int'(dut.seq.st));

    // invariants on every change of the outputs
    int  preset_cycles;
    int  band_steps_up;
    int  band_steps_down;
    int  steps_down_with_preset;
    int  step_count;
    bit  inj_seen;

    always @(posedge ref_clk)
        preset_cycles <= preset ? preset_cycles + 1 : 0;

    always @(dcode or inj_en)
        if (in_case && rst_n === 1'b1)
            check(ref_clk === 1'b0, $sformatf("dcode or inj_en changed while ref was high (dcode %0d, inj_en %b)", dcode, inj_en));

    always @(band)
        if (in_case && rst_n === 1'b1) begin
            check(lock === 1'b0, $sformatf("band moved to %0d with lock set", band));
            check(inj_en === 1'b0, $sformatf("band moved to %0d with injection on", band));
            if (state_now() == STEP)
                step_count++;
        end

    logic [4:0] band_before;
    always @(posedge ref_clk)
        band_before <= band;

    always @(band)
        if (in_case && rst_n === 1'b1 && band > band_before) begin
            check(preset === 1'b1 && preset_cycles >= 500,
                  $sformatf("band %0d to %0d with preset on for only %0d cycles", band_before, band, preset_cycles));
            band_steps_up++;
        end else if (in_case && rst_n === 1'b1 && band < band_before) begin
            band_steps_down++;
            if (preset === 1'b1)
                steps_down_with_preset++;
        end

    always @(posedge inj_en)
        if (in_case)
            inj_seen = 1'b1;

    // the peak output counts from the first lock on, preset or not
    always @(posedge lock)
        if (in_case)
            model.peak_armed = 1'b1;

    int preset_rises;
    always @(posedge preset)
        if (in_case && rst_n === 1'b1)
            preset_rises++;

    // coarse walk never jumps more than one stride, except the restart at code 64
    logic [9:0] dcode_before;
    always @(negedge ref_clk)
        dcode_before <= dcode;

    always @(dcode)
        if (in_case && rst_n === 1'b1 && state_now() == CAL && dcode != 10'd512) begin
            int jump;
            jump = int'(dcode[9:3]) - int'(dcode_before[9:3]);
            check(jump <= 4 && jump >= -4, $sformatf("coarse code jumped from %0d to %0d", dcode_before[9:3], dcode[9:3]));
        end

    int highest_coarse;
    always @(dcode)
        if (in_case && state_now() == CAL && int'(dcode[9:3]) > highest_coarse)
            highest_coarse = int'(dcode[9:3]);

    // the trim moves one fine step at a time
    int trim_moves;
    always @(dcode)
        if (in_case && rst_n === 1'b1 && state_now() == RUN && dut.seq.mode == 2'd0) begin
            int step;
            step = int'(dcode) - int'(dcode_before);
            check(step == 1 || step == -1, $sformatf("trim moved dcode by %0d", step));
            trim_moves++;
        end

    // each count read against the div4 edges that the model made in the window
    int  window_edges_start;
    int  window_edges;
    int  counts_checked;
    always @(posedge dut.seq.count_enable)
        window_edges_start = model.div4_edges;
    always @(negedge dut.seq.count_enable)
        window_edges = model.div4_edges - window_edges_start;
    always @(posedge ref_clk)
        if (in_case && rst_n === 1'b1 && state_now() == SEARCH && dut.seq.search_phase == 3'd2
                && (dut.count_done_s != dut.seq.done_last)) begin
            int difference;
            difference = int'(dut.count) - window_edges;
            counts_checked++;
            check(difference <= 2 && difference >= -2,
                  $sformatf("count read %0d for band %0d, the model made %0d edges", dut.count, band, window_edges));
        end

    // register access
    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        addr = address;
        wdata = data;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
        addr = 3'd4;
    endtask

    // rdata is combinational on addr, so a read needs no clock
    task automatic read_register(input logic [2:0] address, output logic [15:0] value);
        addr = address;
        #1;
        value = rdata;
        addr = 3'd4;
        #1;
    endtask

    function automatic logic [15:0] status();
        return dut.regs.flags | (16'(dut.regs.state) << 8);
    endfunction

    localparam int F_LOCK = 0, F_INJ_LOCK = 1, F_FALLBACK = 2, F_CAL_DONE = 3, F_CAL_FAIL = 4,
                   F_BAND_FAIL = 5, F_REF_LOST = 6, F_N_ERROR = 7;

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_state(input int wanted, input int limit, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit && !reached; i++) begin
            @(posedge ref_clk);
            reached = state_now() == wanted;
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        in_case = 1'b0;
        ref_stopped = 1'b0;
        phase_hit = 0;
        rst_n = 1'b0;
        write = 1'b0;
        addr = 3'd4;
        wdata = '0;
        model.reset_state();
        cycles(4);
        states.delete();
        step_count = 0;
        band_steps_up = 0;
        band_steps_down = 0;
        inj_seen = 1'b0;
        preset_rises = 0;
        steps_down_with_preset = 0;
        trim_moves = 0;
        counts_checked = 0;
        highest_coarse = 0;
        in_case = 1'b1;
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
    endtask

    task automatic end_case();
        cases++;
        in_case = 1'b0;
        if (case_failures == 0)
            $display("logic.case %s pass", case_name);
        else begin
            $display("logic.case %s miss %0d", case_name, case_failures);
            misses = {misses, " ", case_name};
        end
    endtask

    // where the pull's centre leaves the ring at N f_ref, behind the lock point
    function automatic real pull_offset(input int divide);
        real period;
        period = REF_PERIOD_TB / divide;
        return period / (2.0 * 3.14159265)
               * $asin(PULL_CENTRE / PULL_PERIOD / (model.alpha / (2.0 * 3.14159265)));
    endfunction

    // nearest band by the count that the model would give at the preset
    function automatic real ideal_count(input int b, input int divide);
        return 256.0 * 8e-9 * model.freq_scale * band_f_low(b)
               * $exp(band_k(b) * (VDD / 2.0 - VCTRL_LOW)) / (4.0 * divide);
    endfunction

    task automatic check_band(input int divide);
        real best, chosen, distance;
        best = 1e9;
        for (int b = 0; b < 32; b++) begin
            distance = ideal_count(b, divide) - 64.0;
            distance = distance < 0 ? -distance : distance;
            if (distance < best)
                best = distance;
        end
        chosen = ideal_count(band, divide) - 64.0;
        chosen = chosen < 0 ? -chosen : chosen;
        check(chosen <= best + 1.5, $sformatf("band %0d is %0.1f counts from 64, the nearest band %0.1f", band, chosen, best));
    endtask

    // cold start to run, checked step by step
    task automatic cold_start(input int divide, input int limit_us, output real lock_us);
        bit reached;
        real started;
        write_register(3'd1, 16'(divide));
        write_register(3'd0, 16'h0001);
        started = $realtime;
        wait_state(ACQUIRE, limit_us * 125, reached);
        check(reached, "no acquire after the band search");
        if (reached)
            check_band(divide);
        wait_state(RUN, limit_us * 125, reached);
        check(reached, "run not reached");
        lock_us = ($realtime - started) * 1e-6;
        check(visited_in_order("12345"), "sequence not bias, search, acquire, calibration, run");
    endtask

    task automatic check_run(input string where);
        logic [15:0] word;
        word = status();
        check(word[F_LOCK] && word[F_INJ_LOCK] && word[F_CAL_DONE], $sformatf("%s: lock, inj_lock or cal_done clear (status %h)", where, word));
        check(!word[F_FALLBACK] && !word[F_CAL_FAIL] && !word[F_BAND_FAIL], $sformatf("%s: fallback, cal_fail or band_fail set (status %h)", where, word));
        check(lock === 1'b1 && fallback === 1'b0 && track === 1'b1, $sformatf("%s: lock, fallback or track output wrong", where));
    endtask

    // largest phase error of the injected edges over a span
    task automatic residue(input int span, output real largest);
        largest = 0.0;
        repeat (span) begin
            @(posedge ref_clk);
            #1;
            if (model.injected && (model.phase_error > largest || -model.phase_error > largest))
                largest = model.phase_error < 0 ? -model.phase_error : model.phase_error;
        end
    endtask

    // cases
    task automatic case_cold(input int divide, input string name, input string label, input real pull_alpha);
        real lock_us, largest;
        int gated;
        begin_case(name);
        model.alpha = pull_alpha;
        cold_start(divide, 40, lock_us);
        $display("logic.info %s: run after %0.2f us, band %0d, dcode %0d, alpha %0.3f", case_name, lock_us, band, dcode, pull_alpha);
        figure({"run_after_us_", label}, lock_us, 2);
        check(lock_us <= 30.0, $sformatf("run after %0.2f us, over 30 us", lock_us));
        cycles(2000);
        check_run("2000 cycles after run");
        gated = 0;
        repeat (1600) begin
            @(posedge ref_clk);
            if (!inj_en) gated++;
        end
        check(gated == 100, $sformatf("%0d pulses left out in 1600 cycles, not 100", gated));
        residue(1000, largest);
        $display("logic.info %s: largest injected phase error %0.2f ps", case_name, largest * 1e12);
        figure({"residue_ps_", label}, largest * 1e12, 2);
        check(largest < 2.0 * FINE_STEP + 1e-12, $sformatf("injected phase error %0.2f ps after calibration", largest * 1e12));
        check(!visited(FALLBACK) && !visited(STEP), "fallback or band step during a cold start");
        end_case();
    endtask

    task automatic case_cal_fail();
        bit reached;
        logic [15:0] word;
        begin_case("calibration_cannot_succeed");
        // a short line of 1.55 ps steps (99 ps each side of code 64), and the zeros half a ring period
        // (167 ps at 3 GHz) either side of code 64
        model.coarse_scale = 0.25;
        model.path_offset = 0.5e-9 / 3.0;
        write_register(3'd1, 16'd24);
        write_register(3'd0, 16'h0009);
        wait_state(FALLBACK, 40 * 125, reached);
        check(reached, "fallback not reached");
        word = status();
        check(word[F_CAL_FAIL] && word[F_FALLBACK] && !word[F_CAL_DONE], $sformatf("cal_fail, fallback, cal_done wrong (status %h)", word));
        check(dcode[9:3] == 7'd127 || dcode[9:3] == 7'd0, $sformatf("walk ended at coarse %0d, not at an end", dcode[9:3]));
        cycles(4);
        check(inj_en === 1'b0 && hold === 1'b0 && track === 1'b0, "injection, hold or track left on after cal_fail");
        cycles(600);
        word = status();
        check(word[F_LOCK] && lock === 1'b1, "the PLL did not lock in fallback after cal_fail");
        // auto_recal is set, but a calibration known to fail is not run again
        phase_hit = 3000;
        cycles(800);
        check(times_entered(CAL) == 1, $sformatf("calibration entered %0d times after cal_fail", times_entered(CAL)));
        check(lock === 1'b1, "no lock again after the phase hit");
        end_case();
    endtask

    task automatic case_zero_end();
        real lock_us, largest;
        begin_case("zero_near_code_end");
        // 2.5 ps coarse steps put the zero near code 126, so the walk of 4 meets the end at 124 and goes on
        // in smaller strides
        model.coarse_scale = 0.40;
        model.path_offset = -62.0 * 0.40 * COARSE_STEP - pull_offset(16);
        cold_start(16, 40, lock_us);
        $display("logic.info %s: calibration at coarse %0d fine %0d", case_name, dcode[9:3], dcode[2:0]);
        check(dcode[9:3] >= 124, $sformatf("calibration at coarse %0d, the zero is near 126", dcode[9:3]));
        check(highest_coarse >= 126, $sformatf("the walk went no higher than coarse %0d", highest_coarse));
        residue(500, largest);
        check(largest < 2.0 * FINE_STEP + 1e-12, $sformatf("injected phase error %0.2f ps after calibration", largest * 1e12));
        cycles(1000);
        check_run("with the zero near the end");
        end_case();
    endtask

    task automatic case_trim_end();
        real lock_us;
        bit reached;
        int next_zero;
        begin_case("trim_end_recalibration");
        // the zero starts at code 90; the path then shortens by 0.4 ps a microsecond, the trim follows it
        // to the end of the code, and calibration starts again from 64, where the next zero lies one 2 GHz
        // period below the end of the code
        model.path_offset = -26.0 * COARSE_STEP - pull_offset(16);
        cold_start(16, 40, lock_us);
        $display("logic.info %s: first calibration at coarse %0d fine %0d", case_name, dcode[9:3], dcode[2:0]);
        check(dcode[9:3] >= 89 && dcode[9:3] <= 91, $sformatf("first calibration at coarse %0d, the zero is at 90", dcode[9:3]));
        model.path_drift_per_us = -0.4e-12;
        model.path_offset = model.path_offset + 0.4e-12 * $realtime * 1e-6;
        wait_state(CAL, 800 * 125, reached);
        check(reached, "no new calibration at the end of the code");
        check(dcode == 10'd1023 || dcode == 10'd512, $sformatf("calibration restarted at dcode %0d", dcode));
        check(trim_moves > 250, $sformatf("only %0d trim steps before the end", trim_moves));
        wait_state(RUN, 2000, reached);
        check(reached, "no run after the second calibration");
        model.path_offset = model.path_offset + model.path_drift_per_us * $realtime * 1e-6;
        model.path_drift_per_us = 0.0;
        $display("logic.info %s: second calibration at coarse %0d fine %0d after %0d trim steps",
                 case_name, dcode[9:3], dcode[2:0], trim_moves);
        next_zero = $rtoi(128.0 - 500e-12 / COARSE_STEP + 0.5);
        check(dcode[9:3] >= next_zero - 3 && dcode[9:3] <= next_zero + 3,
              $sformatf("second calibration at coarse %0d, the next zero lies near code %0d", dcode[9:3], next_zero));
        check(!visited(FALLBACK), "fallback during the trim");
        cycles(1000);
        check_run("after the second calibration");
        end_case();
    endtask

    task automatic case_late_vcc();
        real lock_us;
        begin_case("late_vcc");
        model.vcc_up = $realtime * 1e-12 + 6e-6;
        write_register(3'd1, 16'd28);
        write_register(3'd0, 16'h0001);
        cycles(700);
        check(state_now() == BIAS, $sformatf("left the bias wait before vcc (state %0d)", state_now()));
        cold_start(28, 50, lock_us);
        cycles(500);
        check_run("after a late vcc");
        end_case();
    endtask

    task automatic case_acquire_timeout();
        bit reached;
        logic [15:0] word;
        real entered;
        begin_case("acquire_timeout");
        model.pump_scale = 0.0;
        write_register(3'd1, 16'd20);
        write_register(3'd0, 16'h0001);
        wait_state(ACQUIRE, 40 * 125, reached);
        entered = $realtime;
        wait_state(SEARCH, 2000, reached);
        check(reached, "no second band search after the first acquire");
        check(($realtime - entered) * 1e-6 > 11.9 && ($realtime - entered) * 1e-6 < 12.1,
              $sformatf("acquire gave up after %0.2f us, not 12 us", ($realtime - entered) * 1e-6));
        word = status();
        check(!word[F_BAND_FAIL], "band_fail set after the first failure");
        wait_state(FALLBACK, 40 * 125, reached);
        check(reached, "no fallback after the second failure");
        word = status();
        check(word[F_BAND_FAIL] && word[F_FALLBACK] && !word[F_LOCK], $sformatf("band_fail, fallback, lock wrong (status %h)", word));
        check(times_entered(ACQUIRE) == 2 && times_entered(SEARCH) == 2, "not two searches and two acquires");
        check(!inj_seen, "injection turned on without lock");
        end_case();
    endtask

    task automatic case_window_run();
        real lock_us;
        bit reached;
        int start_band;
        begin_case("window_run_warm_up");
        cold_start(32, 40, lock_us);
        start_band = band;
        // warm-up compressed in time: the ring slows by 0.01 % a microsecond, 6.5 times the rate of a die
        // warming by 5 K/ms, and tracking must keep up with it
        model.drift_start = $realtime * 1e-12;
        model.drift_per_us = -1e-4;
        model.peak_ratio = 0.0;
        band_steps_up = 0;
        band_steps_down = 0;
        for (int hit = 0; hit < 3; hit++) begin
            wait_state(STEP, 3000 * 125, reached);
            check(reached, $sformatf("no band step %0d as vctrl reached vhi", hit + 1));
            wait_state(RUN, 40 * 125, reached);
            check(reached, $sformatf("no run after band step %0d", hit + 1));
        end
        model.freq_scale = model.freq_scale * model.drift_factor($realtime * 1e-12);
        model.drift_per_us = 0.0;
        $display("logic.info %s: band %0d to %0d, peak output %0.4f of N f_ref, at %0.2f us",
                 case_name, start_band, band, model.peak_ratio, model.peak_time * 1e6);
        figure("peak_output_ratio_run_steps", model.peak_ratio, 4);
        check(band == start_band + 3, $sformatf("band %0d after three steps from %0d", band, start_band));
        check(visited_in_order("573457345734"), "a step not followed by acquire, calibration and run");
        check(band_steps_up == 3 && band_steps_down == 0, "not three steps to faster bands");
        check(model.peak_ratio <= 1.01, $sformatf("output reached %0.4f of N f_ref through the band steps", model.peak_ratio));
        cycles(500);
        check_run("after the band steps");
        end_case();
    endtask

    task automatic case_window_fallback();
        bit reached;
        int start_band;
        logic [15:0] word;
        begin_case("window_fallback_drift");
        write_register(3'd1, 16'd24);
        write_register(3'd0, 16'h0003);
        wait_state(FALLBACK, 40 * 125, reached);
        check(reached, "no fallback lock in mode 1");
        cycles(100);
        start_band = band;
        // warm-up across several bands, 0.05 % a microsecond for 800 us
        model.drift_start = $realtime * 1e-12;
        model.drift_per_us = -5e-4;
        model.peak_ratio = 0.0;
        cycles(800 * 125);
        model.freq_scale = model.freq_scale * model.drift_factor($realtime * 1e-12);
        model.drift_per_us = 0.0;
        wait_state(FALLBACK, 40 * 125, reached);
        cycles(200);
        word = status();
        $display("logic.info %s: band %0d to %0d, %0d steps, peak output %0.4f of N f_ref, at %0.2f us",
                 case_name, start_band, band, step_count, model.peak_ratio, model.peak_time * 1e6);
        figure("peak_output_ratio_fallback_steps", model.peak_ratio, 4);
        check(model.peak_ratio <= 1.01, $sformatf("output reached %0.4f of N f_ref through the band steps", model.peak_ratio));
        check(band >= start_band + 3 && step_count >= 3, $sformatf("band %0d after a 40 %% slowdown from %0d", band, start_band));
        check(word[F_LOCK] && word[F_FALLBACK] && lock === 1'b1, $sformatf("no lock in fallback after the drift (status %h)", word));
        check(!inj_seen && !visited(CAL), "injection or calibration in mode 1");
        // and back: the ring speeds up by 60 %
        model.drift_start = $realtime * 1e-12;
        model.drift_per_us = 2e-3;
        start_band = band;
        cycles(300 * 125);
        model.freq_scale = model.freq_scale * model.drift_factor($realtime * 1e-12);
        model.drift_per_us = 0.0;
        cycles(20 * 125);
        check(band < start_band, $sformatf("no step to a slower band on vlo (band %0d)", band));
        check(lock === 1'b1, "no lock after the step down");
        end_case();
    endtask

    task automatic case_ref_stop();
        real lock_us, vint_before;
        bit reached;
        logic [15:0] word;
        begin_case("reference_stopped");
        cold_start(24, 40, lock_us);
        cycles(200);
        vint_before = model.vint;
        ref_stopped = 1'b1;
        #1500000;
        check(hold === 1'b1 && lock === 1'b0, "hold not asserted or lock not cleared within 1.5 us of a stopped reference");
        #3500000;
        $display("logic.info %s: vint moved %0.2f mV in 5 us without reference", case_name, (model.vint - vint_before) * 1e3);
        check(model.vint - vint_before < 5e-3 && vint_before - model.vint < 5e-3, "vctrl not held while the reference was stopped");
        ref_stopped = 1'b0;
        wait_state(FALLBACK, 2000, reached);
        check(reached, "no fallback after the reference returned");
        word = status();
        check(word[F_REF_LOST] && word[F_FALLBACK], $sformatf("ref_lost or fallback clear (status %h)", word));
        cycles(400);
        check(lock === 1'b1 && hold === 1'b0 && inj_en === 1'b0, "no lock in fallback after the reference returned");
        end_case();
    endtask

    task automatic case_ref_stop_fallback();
        bit reached;
        real stopped, vint_before;
        logic [15:0] word;
        begin_case("reference_stopped_fallback");
        write_register(3'd1, 16'd24);
        write_register(3'd0, 16'h0003);
        wait_state(FALLBACK, 40 * 125, reached);
        cycles(600);
        check(lock === 1'b1, "no lock in fallback before the stop");
        vint_before = model.vint;
        // the detector's down output stays on until hold
        ref_stopped = 1'b1;
        stopped = $realtime;
        for (int step = 0; step < 2000 && hold !== 1'b1; step++)
            #1000;
        #1;
        $display("logic.info %s: hold %0.0f ns after the last edge, vint fell %0.1f mV by then", case_name,
                 ($realtime - stopped) * 1e-3, (vint_before - model.vint) * 1e3);
        figure("hold_after_stop_ns_fallback", ($realtime - stopped) * 1e-3, 0);
        figure("vint_drop_mv_fallback", (vint_before - model.vint) * 1e3, 1);
        word = status();
        check(word[F_REF_LOST] && !word[F_LOCK], $sformatf("ref_lost clear or lock set with the reference stopped (status %h)", word));
        check(hold === 1'b1 && $realtime - stopped < 4e5, "hold not asserted within 400 ns of a stopped reference");
        check(lock === 1'b0, "lock not cleared with the reference stopped");
        #3000000;
        check(vint_before - model.vint < 0.08, $sformatf("vint fell %0.1f mV with the reference stopped", (vint_before - model.vint) * 1e3));
        ref_stopped = 1'b0;
        cycles(800);
        word = status();
        check(word[F_REF_LOST] && word[F_FALLBACK] && word[F_LOCK] && lock === 1'b1, $sformatf("no lock in fallback after the reference returned (status %h)", word));
        check(!inj_seen, "injection in mode 1");
        end_case();
    endtask

    task automatic case_manual();
        bit reached;
        logic [15:0] word;
        logic [9:0] held;
        begin_case("manual_codes");
        write_register(3'd1, 16'd24);
        write_register(3'd2, 16'd17);
        write_register(3'd3, 16'd520);
        write_register(3'd0, 16'h0005);
        wait_state(RUN, 40 * 125, reached);
        check(reached, "no run in manual mode");
        check(band == 5'd17 && dcode == 10'd520, $sformatf("band %0d and dcode %0d, not the written 17 and 520", band, dcode));
        check(!visited(CAL), "calibration in manual mode");
        held = dcode;
        cycles(3000);
        check(dcode == held && trim_moves == 0, "dcode moved without a write in manual mode");
        word = status();
        check(word[F_LOCK] && word[F_INJ_LOCK] && !word[F_FALLBACK] && !word[F_CAL_DONE] && lock === 1'b1,
              $sformatf("lock, inj_lock, fallback or cal_done wrong in manual mode (status %h)", word));
        write_register(3'd3, 16'd521);
        cycles(2);
        check(dcode == 10'd521 && state_now() == RUN, "a written dcode not taken in the run state");
        write_register(3'd2, 16'd18);
        cycles(2);
        check(state_now() == SEARCH && lock === 1'b0, "a written band did not restart the sequence");
        wait_state(RUN, 40 * 125, reached);
        read_register(3'd2, word);
        check(reached && band == 5'd18 && word == 16'd18, "no run at the written band 18");
        end_case();
    endtask

    task automatic case_bad_n();
        real lock_us;
        bit reached;
        logic [15:0] word;
        int bad [4];
        bad[0] = 15;
        bad[1] = 33;
        bad[2] = 0;
        bad[3] = 63;
        begin_case("bad_n_write");
        cold_start(16, 40, lock_us);
        foreach (bad[i]) begin
            write_register(3'd1, 16'(bad[i]));
            cycles(2);
            word = status();
            check(word[F_N_ERROR], $sformatf("n_error clear after writing n = %0d", bad[i]));
            read_register(3'd1, word);
            check(n == 6'd16 && word == 16'd16, $sformatf("n changed by writing %0d", bad[i]));
            check(state_now() == RUN && lock === 1'b1, $sformatf("writing n = %0d left the run state", bad[i]));
        end
        write_register(3'd1, 16'd20);
        cycles(2);
        word = status();
        check(!word[F_N_ERROR] && n == 6'd20, "a good n after bad ones not taken");
        check(state_now() == SEARCH && lock === 1'b0, "a good n did not restart the band search");
        wait_state(RUN, 40 * 125, reached);
        check(reached, "no run at n = 20");
        check_band(20);
        end_case();
    endtask

    task automatic case_reset_mid();
        bit reached;
        real lock_us;
        logic [15:0] word;
        begin_case("reset_mid_sequence");
        write_register(3'd1, 16'd24);
        write_register(3'd0, 16'h0001);
        wait_state(CAL, 40 * 125, reached);
        cycles(100);
        @(posedge ref_clk);
        #1000 rst_n = 1'b0;
        #1;
        check(inj_en === 1'b0 && lock === 1'b0 && en === 1'b0 && preset === 1'b1 && hold === 1'b0 && track === 1'b0,
              "outputs not at their reset values while reset is asserted");
        check(dcode === 10'd512 && band === 5'd16 && n === 6'd32, "codes not at their reset values");
        cycles(3);
        read_register(3'd0, word);
        check(state_now() == IDLE && word == 16'd0, "state or CTRL not reset");
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(20);
        check(state_now() == IDLE && en === 1'b0, "left idle without start after reset");
        states.delete();
        cold_start(24, 50, lock_us);
        cycles(200);
        check_run("after reset in mid-sequence");
        end_case();
    endtask

    task automatic case_random_div4();
        bit reached;
        int divide;
        begin_case("random_div4_phase");
        model.seed = 7;
        for (int trial = 0; trial < 8; trial++) begin
            divide = 16 + $urandom(model.seed) % 17;
            model.freq_scale = 0.97 + 0.06 * real'($urandom(model.seed) % 1000) / 1000.0;
            rst_n = 1'b0;
            model.reset_state();
            model.freq_scale = 0.97 + 0.06 * real'(($urandom(model.seed) % 1000)) / 1000.0;
            cycles(3);
            @(negedge ref_clk);
            rst_n = 1'b1;
            cycles(4);
            write_register(3'd1, 16'(divide));
            write_register(3'd0, 16'h0003);
            wait_state(ACQUIRE, 40 * 125, reached);
            check(reached, $sformatf("no acquire after the search at n = %0d", divide));
            check_band(divide);
            $display("logic.info %s: n %0d scale %0.3f band %0d", case_name, divide, model.freq_scale, band);
        end
        $display("logic.info %s: %0d counts checked", case_name, counts_checked);
        figure("counts_checked", counts_checked, 0);
        check(counts_checked >= 40, $sformatf("only %0d counts checked", counts_checked));
        end_case();
    endtask

    task automatic case_phase_hit(input int mode_word, input bit expect_cal, input string name);
        bit reached;
        logic [15:0] word;
        int cal_before;
        begin_case(name);
        write_register(3'd1, 16'd32);
        write_register(3'd0, 16'(mode_word));
        if (expect_cal)
            wait_state(RUN, 40 * 125, reached);
        else
            wait_state(FALLBACK, 40 * 125, reached);
        check(reached, "no lock before the phase hit");
        cycles(300);
        cal_before = times_entered(CAL);
        phase_hit = 2000;
        cycles(20);
        check(lock === 1'b0 && fallback === 1'b1, "lock not cleared by a 2 ns phase hit");
        if (expect_cal) begin
            wait_state(RUN, 40 * 125, reached);
            check(reached && times_entered(CAL) == cal_before + 1, "no new calibration after relock with auto_recal");
            cycles(100);
            check_run("after the phase hit");
        end else begin
            cycles(1000);
            word = status();
            check(word[F_LOCK] && word[F_FALLBACK], $sformatf("no lock in fallback after the hit (status %h)", word));
            check(!inj_seen && times_entered(CAL) == 0, "calibration or injection in mode 1 with auto_recal set");
        end
        end_case();
    endtask

    // A change of mode written in the bias wait, in either order, must rule the whole start.
    task automatic case_mode_in_bias(input logic [15:0] first, input logic [15:0] second, input string name);
        bit reached;
        logic [15:0] word;
        begin_case(name);
        write_register(3'd1, 16'd24);
        write_register(3'd0, first);
        cycles(3);
        check(state_now() == BIAS, $sformatf("second write not in the bias wait (state %0d)", state_now()));
        write_register(3'd0, second);
        read_register(3'd0, word);
        check(word == second, $sformatf("CTRL reads %h after writing %h", word, second));
        if (second[2:1] == 2'd0) begin
            wait_state(RUN, 40 * 125, reached);
            check(reached, "no run after mode 0 was written in the bias wait");
            cycles(200);
            check_run("mode 0 written in the bias wait");
            check(visited_in_order("12345") && !visited(FALLBACK), "not a plain cold start with calibration");
        end else begin
            wait_state(FALLBACK, 40 * 125, reached);
            check(reached, "no fallback after mode 1 was written in the bias wait");
            cycles(600);
            word = status();
            check(word[F_FALLBACK] && fallback === 1'b1, $sformatf("fallback flag clear in the fallback state (status %h)", word));
            check(word[F_LOCK] && lock === 1'b1 && !word[F_CAL_DONE], $sformatf("no lock in fallback, or cal_done set (status %h)", word));
            check(!inj_seen && !visited(CAL), "calibration or injection after mode 1 was written");
        end
        end_case();
    endtask

    // mode 1 and back to mode 0 from the run state, at the same band and with vctrl held
    task automatic case_mode_from_run();
        real lock_us;
        bit reached;
        int start_band, rises;
        logic [15:0] word;
        begin_case("mode_change_from_run");
        cold_start(32, 40, lock_us);
        cycles(500);
        start_band = band;
        rises = preset_rises;
        model.peak_ratio = 0.0;
        write_register(3'd0, 16'h0003);
        cycles(4);
        check(state_now() == FALLBACK && inj_en === 1'b0 && fallback === 1'b1, "mode 1 did not turn injection off and enter fallback");
        cycles(800);
        word = status();
        check(word[F_LOCK] && word[F_FALLBACK] && !word[F_INJ_LOCK] && lock === 1'b1, $sformatf("no lock in fallback after mode 1 (status %h)", word));
        write_register(3'd0, 16'h0001);
        wait_state(RUN, 40 * 125, reached);
        check(reached && times_entered(CAL) == 2, "no calibration after mode 0 was written in fallback");
        cycles(500);
        check_run("after mode 1 and back to mode 0");
        $display("logic.info %s: band %0d to %0d, peak output %0.4f of N f_ref", case_name, start_band, band, model.peak_ratio);
        figure("peak_output_ratio_mode_change", model.peak_ratio, 4);
        check(band == start_band && times_entered(SEARCH) == 1 && !visited(STEP), "the band moved or was searched on a change of mode");
        check(preset_rises == rises, "preset asserted on a change of mode");
        check(model.peak_ratio <= 1.01, $sformatf("output reached %0.4f of N f_ref through the change of mode", model.peak_ratio));
        end_case();
    endtask

    // Move the run state close to a rail at once. The ring keeps its frequency, as if it had drifted there
    // while tracking followed, which a real drift would take a millisecond of tracking to do.
    task automatic move_to_rail(input real volts);
        model.freq_scale = model.freq_scale * $exp(-band_k(band) * (volts - model.vint));
        model.vint = volts;
        model.vctrl = volts;
    endtask

    // the pump dies as the band steps, so the acquire in the new band times out
    task automatic case_dead_pump(input bit warming, input string name);
        real lock_us;
        bit reached;
        int start_band;
        logic [15:0] word;
        begin_case(name);
        cold_start(32, 40, lock_us);
        cycles(200);
        start_band = band;
        model.peak_ratio = 0.0;
        band_steps_up = 0;
        band_steps_down = 0;
        steps_down_with_preset = 0;
        move_to_rail(warming ? WINDOW_HIGH - 0.004 : WINDOW_LOW + 0.004);
        model.drift_start = $realtime * 1e-12;
        model.drift_per_us = warming ? -1e-4 : 1e-4;
        wait_state(STEP, 200 * 125, reached);
        check(reached, "no band step at the rail");
        model.freq_scale = model.freq_scale * model.drift_factor($realtime * 1e-12);
        model.drift_per_us = 0.0;
        model.pump_scale = 0.0;
        wait_state(FALLBACK, 40 * 125, reached);
        check(reached, "no fallback after the acquire timed out");
        cycles(1000);
        word = status();
        $display("logic.info %s: band %0d to %0d, %0d up and %0d down (%0d under preset), peak output %0.4f of N f_ref at %0.2f us",
                 case_name, start_band, band, band_steps_up, band_steps_down, steps_down_with_preset,
                 model.peak_ratio, model.peak_time * 1e6);
        figure({"peak_output_ratio_", warming ? "dead_pump_warming" : "dead_pump_cooling"}, model.peak_ratio, 4);
        check(word[F_BAND_FAIL] && word[F_FALLBACK] && !word[F_LOCK] && lock === 1'b0,
              $sformatf("band_fail, fallback or lock wrong after the timeout (status %h)", word));
        check(state_now() == FALLBACK, $sformatf("state %0d after the timeout, not fallback", state_now()));
        check(times_entered(SEARCH) == 1, "the bands were searched again on a live clock");
        if (warming) begin
            check(band == start_band && band_steps_up == 1 && band_steps_down == 1 && steps_down_with_preset == 1,
                  "not one step up and one step back under preset to the slower band");
        end else
            check(band == start_band - 1 && band_steps_down == 1 && band_steps_up == 0, "did not stay in the slower band");
        check(model.peak_ratio <= 1.01, $sformatf("output reached %0.4f of N f_ref", model.peak_ratio));
        end_case();
    endtask

    // STATUS while the reference is missing, read without a reference clock
    task automatic case_outage_status();
        real lock_us, stopped, shown;
        bit reached, flicker;
        logic [15:0] word;
        begin_case("reference_outage_status");
        cold_start(16, 40, lock_us);
        cycles(200);
        ref_stopped = 1'b1;
        stopped = $realtime;
        shown = 0.0;
        for (int step = 0; step < 500 && shown == 0.0; step++) begin
            #10000;
            read_register(3'd4, word);
            if (word[F_REF_LOST])
                shown = $realtime - stopped;
        end
        $display("logic.info %s: ref_lost shown %0.0f ns after the last edge", case_name, shown * 1e-3);
        figure("ref_lost_after_stop_ns", shown * 1e-3, 0);
        check(shown > 0.0, "ref_lost not shown within 5 us of a stopped reference");
        for (int step = 0; step < 4; step++) begin
            #1000000;
            read_register(3'd4, word);
            check(word[F_REF_LOST] && !word[F_INJ_LOCK] && !word[F_LOCK],
                  $sformatf("ref_lost clear, or inj_lock or lock set, with the reference stopped (status %h)", word));
        end
        ref_stopped = 1'b0;
        flicker = 1'b0;
        repeat (300) begin
            @(posedge ref_clk);
            #1;
            word = status();
            flicker = flicker | !word[F_REF_LOST];
        end
        check(!flicker, "ref_lost fell after the reference returned");
        wait_state(FALLBACK, 2000, reached);
        word = status();
        check(word[F_REF_LOST] && word[F_FALLBACK], $sformatf("ref_lost or fallback clear after the return (status %h)", word));
        end_case();
    endtask

    // a hung case ends the run without its summary, which the bench script refuses
    initial begin
        #10_000_000_000;
        $display("logic.watchdog at %0.1f us in case %s", $realtime * 1e-6, case_name);
        $finish;
    end

    initial begin
        cases = 0;
        failures = 0;
        misses = "";
        rst_n = 1'b0;
        write = 1'b0;
        addr = 3'd4;
        wdata = '0;
        case_cold(16, "cold_start_n16", "n16", ALPHA);
        case_cold(24, "cold_start_n24", "n24", ALPHA);
        case_cold(32, "cold_start_n32", "n32", ALPHA);
        case_cold(32, "alpha_slow_corner", "alpha_slow", ALPHA_SLOW);
        case_cal_fail();
        case_zero_end();
        case_trim_end();
        case_late_vcc();
        case_acquire_timeout();
        case_window_run();
        case_window_fallback();
        case_ref_stop();
        case_ref_stop_fallback();
        case_manual();
        case_bad_n();
        case_reset_mid();
        case_random_div4();
        case_phase_hit(16'h000b, 1'b0, "phase_hit_mode1_auto_recal");
        case_phase_hit(16'h0009, 1'b1, "phase_hit_mode0_auto_recal");
        case_mode_in_bias(16'h0003, 16'h0001, "mode_1_then_0_in_bias");
        case_mode_in_bias(16'h0001, 16'h0003, "mode_0_then_1_in_bias");
        case_mode_from_run();
        case_dead_pump(1'b1, "dead_pump_after_step_warming");
        case_dead_pump(1'b0, "dead_pump_after_step_cooling");
        case_outage_status();
        if (misses == "")
            misses = " none";
        $display("logic.misses%s", misses);
        $display("logic.summary cases=%0d failures=%0d", cases, failures);
        $finish;
    end
endmodule
