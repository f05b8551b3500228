`timescale 1fs/1fs

// jamclk_ctrl packed into one input and one output vector for d_cosim, held in the run state of mode 0
// from time 0 as a finished calibration leaves it
module loop_ctrl (
    input  logic [15:0] din,
    output logic [25:0] dout
);
  `include "loop_params.svh"

  // reference edge, counted from 0 at the first rising edge, whose injection pulse is the first left out;
  // a define of LOOP_FIRST_GATE in loop_params.svh moves it
  `ifndef LOOP_FIRST_GATE
    `define LOOP_FIRST_GATE 12
  `endif
  localparam int FIRST_GATE = `LOOP_FIRST_GATE;

  logic       refclk, div4, early, inwin, vlo, vhi;
  logic [9:0] dcode_preset;
  assign {refclk, div4, early, inwin, vlo, vhi, dcode_preset} = din;

  logic [4:0]  flags_in_lock;
  logic [15:0] rdata;
  logic        en, preset, hold, inj_en, track, lock, fallback;
  logic [4:0]  band;
  logic [5:0]  n;
  logic [9:0]  dcode;

  jamclk_ctrl ctrl (
      .ref_clk(refclk), .rst_n(1'b1), .addr(3'd4), .wdata(16'd0), .write(1'b0), .rdata(rdata),
      .div4(div4), .early(early), .inwin(inwin), .vlo(vlo), .vhi(vhi),
      .en(en), .band(band), .n(n), .dcode(dcode),
      .preset(preset), .hold(hold), .inj_en(inj_en), .track(track), .lock(lock), .fallback(fallback));

  assign dout = {band, n, dcode, en, preset, hold, inj_en, track};

  // Icarus evaluates a forced concatenation only once, so the held input flops follow this net instead
  assign flags_in_lock = {div4, early, 1'b1, 1'b0, 1'b0};

  // The first gate must lie in the first window of 16 edges, and its tracking edge two later too,
  // because the gate place is reloaded from the LFSR when the slot passes 15.
  initial
    if (FIRST_GATE < 1 || FIRST_GATE > 13)
      $fatal(1, "loop_ctrl: LOOP_FIRST_GATE %0d is outside 1 to 13", FIRST_GATE);

  // Every flop is forced to its run-state value until the first rising edge of refclk and released there.
  // The release runs in the active region of that edge, ahead of the flops' own updates, so the edge is
  // taken by the RTL from the held values.
  initial begin
    // reset releases
    force ctrl.reset_sync.meta = 1'b1;
    force ctrl.reset_sync.rst_n_sync = 1'b1;
    force ctrl.counter.reset_sync.meta = 1'b1;
    force ctrl.counter.reset_sync.rst_n_sync = 1'b1;
    force ctrl.watch.reset_sync.meta = 1'b1;
    force ctrl.watch.reset_sync.rst_n_sync = 1'b1;

    // input flops as in lock, div4 and early followed
    force ctrl.flag_flops.meta = flags_in_lock;
    force ctrl.flag_flops.q = flags_in_lock;
    force ctrl.return_flops.meta = 2'b00;
    force ctrl.return_flops.q = 2'b00;

    // falling-edge output register
    force ctrl.dcode = dcode_preset;
    force ctrl.inj_en = 1'b1;
    force ctrl.hold_q = 1'b1;
    force ctrl.track = 1'b1;

    // registers: started in mode 0 at n = DIVIDE
    force ctrl.regs.start = 1'b1;
    force ctrl.regs.mode = 2'd0;
    force ctrl.regs.auto_recal = 1'b0;
    force ctrl.regs.n = 6'(DIVIDE);
    force ctrl.regs.band_manual = 5'd16;
    force ctrl.regs.dcode_manual = 10'd512;
    force ctrl.regs.n_error = 1'b0;
    force ctrl.regs.restart = 1'b0;
    force ctrl.regs.mode_change = 1'b0;

    // sequencer in run after calibration
    force ctrl.seq.st = ctrl.seq.RUN;
    force ctrl.seq.search_phase = ctrl.seq.SETTLE;
    force ctrl.seq.cal_phase = ctrl.seq.FIRST;
    force ctrl.seq.cal_after_wait = ctrl.seq.FINE;
    force ctrl.seq.timer = 11'd0;
    force ctrl.seq.div4_last = div4;
    force ctrl.seq.toggles = 4'd8;
    force ctrl.seq.bit_index = 3'd0;
    force ctrl.seq.search_final = 2'd0;
    force ctrl.seq.base = 5'(BAND);
    force ctrl.seq.kept_valid = 1'b1;
    force ctrl.seq.kept_count = 9'd64;
    force ctrl.seq.above_valid = 1'b0;
    force ctrl.seq.above_band = 5'd0;
    force ctrl.seq.above_count = 9'd0;
    force ctrl.seq.done_last = 1'b0;
    force ctrl.seq.retried = 1'b0;
    force ctrl.seq.fallback_path = 1'b0;
    force ctrl.seq.lock_run = 7'd0;
    force ctrl.seq.step_up = 1'b0;
    force ctrl.seq.moved_up = 1'b0;
    force ctrl.seq.after_step = 1'b0;
    force ctrl.seq.retreat = 1'b0;
    force ctrl.seq.stride = 3'd1;
    force ctrl.seq.walk_up = 1'b0;
    force ctrl.seq.last_early = 1'b0;
    force ctrl.seq.fine_bit = 2'd0;
    force ctrl.seq.early_votes = 5'd0;
    force ctrl.seq.trim_samples = 8'd0;
    force ctrl.seq.trim_early = 9'd0;
    force ctrl.seq.count_enable = 1'b0;
    force ctrl.seq.en = 1'b1;
    force ctrl.seq.band = 5'(BAND);
    force ctrl.seq.preset = 1'b0;
    force ctrl.seq.hold_next = 1'b1;
    force ctrl.seq.inj_next = 1'b1;
    force ctrl.seq.track_next = 1'b1;
    force ctrl.seq.dcode_next = dcode_preset;
    force ctrl.seq.lock = 1'b1;
    force ctrl.seq.inj_lock = 1'b1;
    force ctrl.seq.fallback = 1'b0;
    force ctrl.seq.cal_done = 1'b1;
    force ctrl.seq.cal_fail = 1'b0;
    force ctrl.seq.band_fail = 1'b0;
    force ctrl.seq.ref_lost = 1'b0;
    force ctrl.seq.preset_time = 10'd0;
    force ctrl.seq.pulse_pipe = 4'b1111;
    force ctrl.seq.inwin_history = 8'hff;
    force ctrl.seq.low_run = 5'd0;
    force ctrl.seq.high_run = 5'd0;

    // Gating: the slot starts at 0 with the gate at FIRST_GATE, so edge FIRST_GATE is the first left out
    // and its tracking edge follows two later. From the slot's wrap at edge 15 the LFSR, started at its
    // reset value, places one gate in each window of 16 as in the product.
    force ctrl.seq.slot = 4'd0;
    force ctrl.seq.gate_slot = 4'(FIRST_GATE);
    force ctrl.seq.lfsr = 8'h5a;

    // The heartbeat toggles on the first edge, and the missing-reference watch is held quiet until then,
    // because the reference is absent while div4 already runs.
    force ctrl.seq.beat_count = 4'd7;
    force ctrl.watch.beat_flops.meta = 1'b0;
    force ctrl.watch.beat_flops.q = 1'b0;
    force ctrl.watch.beat_last = 1'b0;
    force ctrl.watch.quiet = 3'd0;
    force ctrl.watch.missing = 1'b0;

    // band-search counter idle
    force ctrl.counter.enable_flops.meta = 1'b0;
    force ctrl.counter.enable_flops.q = 1'b0;
    force ctrl.counter.enable_last = 1'b0;
    force ctrl.counter.count = 9'd64;
    force ctrl.counter.done = 1'b0;

    @(posedge refclk);
    release ctrl.reset_sync.meta;
    release ctrl.reset_sync.rst_n_sync;
    release ctrl.counter.reset_sync.meta;
    release ctrl.counter.reset_sync.rst_n_sync;
    release ctrl.watch.reset_sync.meta;
    release ctrl.watch.reset_sync.rst_n_sync;
    release ctrl.flag_flops.meta;
    release ctrl.flag_flops.q;
    release ctrl.return_flops.meta;
    release ctrl.return_flops.q;
    release ctrl.dcode;
    release ctrl.inj_en;
    release ctrl.hold_q;
    release ctrl.track;
    release ctrl.regs.start;
    release ctrl.regs.mode;
    release ctrl.regs.auto_recal;
    release ctrl.regs.n;
    release ctrl.regs.band_manual;
    release ctrl.regs.dcode_manual;
    release ctrl.regs.n_error;
    release ctrl.regs.restart;
    release ctrl.regs.mode_change;
    release ctrl.seq.st;
    release ctrl.seq.search_phase;
    release ctrl.seq.cal_phase;
    release ctrl.seq.cal_after_wait;
    release ctrl.seq.timer;
    release ctrl.seq.div4_last;
    release ctrl.seq.toggles;
    release ctrl.seq.bit_index;
    release ctrl.seq.search_final;
    release ctrl.seq.base;
    release ctrl.seq.kept_valid;
    release ctrl.seq.kept_count;
    release ctrl.seq.above_valid;
    release ctrl.seq.above_band;
    release ctrl.seq.above_count;
    release ctrl.seq.done_last;
    release ctrl.seq.retried;
    release ctrl.seq.fallback_path;
    release ctrl.seq.lock_run;
    release ctrl.seq.step_up;
    release ctrl.seq.moved_up;
    release ctrl.seq.after_step;
    release ctrl.seq.retreat;
    release ctrl.seq.stride;
    release ctrl.seq.walk_up;
    release ctrl.seq.last_early;
    release ctrl.seq.fine_bit;
    release ctrl.seq.early_votes;
    release ctrl.seq.trim_samples;
    release ctrl.seq.trim_early;
    release ctrl.seq.count_enable;
    release ctrl.seq.en;
    release ctrl.seq.band;
    release ctrl.seq.preset;
    release ctrl.seq.hold_next;
    release ctrl.seq.inj_next;
    release ctrl.seq.track_next;
    release ctrl.seq.dcode_next;
    release ctrl.seq.lock;
    release ctrl.seq.inj_lock;
    release ctrl.seq.fallback;
    release ctrl.seq.cal_done;
    release ctrl.seq.cal_fail;
    release ctrl.seq.band_fail;
    release ctrl.seq.ref_lost;
    release ctrl.seq.preset_time;
    release ctrl.seq.pulse_pipe;
    release ctrl.seq.inwin_history;
    release ctrl.seq.low_run;
    release ctrl.seq.high_run;
    release ctrl.seq.slot;
    release ctrl.seq.gate_slot;
    release ctrl.seq.lfsr;
    release ctrl.seq.beat_count;
    release ctrl.watch.beat_flops.meta;
    release ctrl.watch.beat_flops.q;
    release ctrl.watch.beat_last;
    release ctrl.watch.quiet;
    release ctrl.watch.missing;
    release ctrl.counter.enable_flops.meta;
    release ctrl.counter.enable_flops.q;
    release ctrl.counter.enable_last;
    release ctrl.counter.count;
    release ctrl.counter.done;
  end
endmodule
