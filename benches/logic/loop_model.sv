`timescale 1ps / 1fs

module loop_model
    import logic_fits::*;
(
    input  logic       ref_clk,
    input  logic       en,
    input  logic [4:0] band,
    input  logic [5:0] n,
    input  logic [9:0] dcode,
    input  logic       preset,
    input  logic       hold,
    input  logic       inj_en,
    input  logic       track,
    output logic       div4,
    output logic       early,
    output logic       inwin,
    output logic       vlo,
    output logic       vhi
);
    localparam real REF_PERIOD = 8e-9;
    localparam real CAPTURE_DELAY = 500e-12;

    // case settings, written by the testbench
    real vcc_up;
    real freq_scale;
    real drift_per_us;
    real drift_start;
    real path_offset;
    real path_drift_per_us;
    real coarse_scale;
    real pump_scale;
    real alpha;
    bit  peak_armed;
    int  seed;

    // loop state
    real vint;
    real vctrl;
    real phase_error;
    real frequency;
    real peak_ratio;
    real peak_time;
    bit  injected;
    bit  last_pulse;
    real last_delay;
    real last_edge;
    int  div4_edges;
    bit  div4_running;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real drift_factor(input real now);
        return now > drift_start ? 1.0 + drift_per_us * (now - drift_start) * 1e6 : 1.0;
    endfunction

    function automatic real ring_frequency(input int b, input real v, input real now);
        return freq_scale * drift_factor(now) * band_f_low(b) * $exp(band_k(b) * (clip(v, VCTRL_LOW, VCTRL_HIGH) - VCTRL_LOW));
    endfunction

    function automatic real path_delay(input logic [9:0] code, input real now);
        return DELAY_MIN + path_offset + path_drift_per_us * now * 1e6
               + coarse_scale * COARSE_STEP * real'(code[9:3]) + FINE_STEP * real'(code[2:0]);
    endfunction

    function automatic bit ring_on(input real now);
        return en && now >= vcc_up;
    endfunction

    task automatic settle_preset(input real span);
        real share;
        share = 1.0 - $exp(-span / ((PRESET_R + FILTER_R) * FILTER_C1));
        vint = vint + (VDD / 2.0 - vint) * share;
        vctrl = (VDD / 2.0 * FILTER_R + vint * PRESET_R) / (PRESET_R + FILTER_R);
    endtask

    task automatic reset_state();
        vcc_up = 0.0;
        freq_scale = 1.0;
        drift_per_us = 0.0;
        drift_start = 0.0;
        path_offset = 0.0;
        path_drift_per_us = 0.0;
        coarse_scale = 1.0;
        pump_scale = 1.0;
        alpha = ALPHA;
        peak_armed = 1'b0;
        vint = 0.0;
        vctrl = 0.0;
        phase_error = 0.0;
        injected = 1'b0;
        last_pulse = 1'b0;
        last_delay = DELAY_MIN;
        last_edge = $realtime * 1e-12;
        early = 1'b0;
        inwin = 1'b0;
        peak_ratio = 0.0;
    endtask

    initial begin
        seed = 1;
        div4 = 1'b0;
        div4_edges = 0;
        reset_state();
        vlo = 1'b1;
        vhi = 1'b0;
    end

    always_comb begin
        vlo = vctrl < WINDOW_LOW;
        vhi = vctrl > WINDOW_HIGH;
    end

    // one step of the loop at each reference edge
    always @(posedge ref_clk) begin : edge_step
        real now, span, target, free_step, lock_point, ring_period, half_range, centre, offset, settled, charge;
        int  turns;
        now = $realtime * 1e-12;
        span = now - last_edge;
        last_edge = now;

        if (preset)
            settle_preset(span);

        if (ring_on(now)) begin
            frequency = ring_frequency(band, vctrl, now);
            target = real'(n) / REF_PERIOD;
            ring_period = 1.0 / frequency;
            free_step = real'(n) / frequency - span;

            // The pull map is a sine of peak alpha T / 2 pi about its centre, both scaled from 4 GHz by the
            // ring period. The pulse delays the ring by the map's value, so the ring settles where the map
            // cancels the free step, and an error from there falls by (1 - alpha) a pulse.
            half_range = alpha * ring_period / (2.0 * 3.14159265);
            centre = PULL_CENTRE * ring_period / PULL_PERIOD;
            if (last_pulse && centre + free_step < half_range && centre + free_step > -half_range) begin
                lock_point = last_delay;
                offset = phase_error + free_step - lock_point;
                turns = $rtoi($floor(offset / ring_period + 0.5));
                offset = offset - turns * ring_period;
                settled = ring_period / (2.0 * 3.14159265) * $asin((centre + free_step) / half_range);
                phase_error = lock_point + turns * ring_period + settled - free_step + (offset - settled) * (1.0 - alpha);
                injected = 1'b1;
            end else begin
                phase_error = phase_error + free_step;
                injected = 1'b0;
                // a tristate detector keeps its sign through a cycle slip
                while (phase_error > REF_PERIOD)
                    phase_error = phase_error - REF_PERIOD;
                while (phase_error < -REF_PERIOD)
                    phase_error = phase_error + REF_PERIOD;
            end
            if (peak_armed && frequency / target > peak_ratio) begin
                peak_ratio = frequency / target;
                peak_time = now;
            end

            // pump: tracking pulse from the previous early, or the detector
            if (!hold && !preset) begin
                if (track) begin
                    charge = early ? -TRACK_DOWN : TRACK_UP;
                    vint = vint + charge / FILTER_C1;
                    vctrl = vint;
                end else begin
                    charge = pump_scale * PUMP_CURRENT * (phase_error - PUMP_OFFSET);
                    vint = vint + charge / (FILTER_C1 + FILTER_C2);
                    vctrl = vint + FILTER_R * charge / span;
                end
            end else if (!preset)
                vctrl = vint;

            early <= #(CAPTURE_DELAY * 1e12) phase_error < 0.0;
            inwin <= #(CAPTURE_DELAY * 1e12) phase_error < WINDOW_HALF && phase_error > -WINDOW_HALF;
        end else begin
            frequency = 0.0;
            early <= #(CAPTURE_DELAY * 1e12) 1'b0;
            inwin <= #(CAPTURE_DELAY * 1e12) 1'b0;
        end

        last_pulse = inj_en;
        last_delay = path_delay(dcode, now) - (DELAY_MIN + 64.0 * coarse_scale * COARSE_STEP);
    end

    // a stopped reference leaves the detector's down output on
    always #8000 begin : stopped_reference
        real now;
        now = $realtime * 1e-12;
        if (now - last_edge > 12e-9) begin
            if (preset)
                settle_preset(8e-9);
            else if (ring_on(now) && !hold && !track) begin
                vint = vint - pump_scale * PUMP_CURRENT * 8e-9 / FILTER_C1;
                vctrl = vint;
            end
        end
    end

    // div4 from the ring, with a random starting phase
    always begin : divider
        real now, half;
        now = $realtime * 1e-12;
        if (!ring_on(now)) begin
            div4_running = 1'b0;
            #1000;
        end else begin
            if (!div4_running) begin
                div4_running = 1'b1;
                #($urandom(seed) % 20000);
            end
            half = 2.0 * real'(n) / ring_frequency(band, vctrl, now);
            #(half * 1e12);
            div4 = ~div4;
            if (div4)
                div4_edges++;
        end
    end
endmodule
