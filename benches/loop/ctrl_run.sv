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
  // taken by the RTL from the held values. Each list below is applied once with force and once with
  // release, so the two cannot drift apart.
  `define LOOP_CTRL_HOLD(path, value) force path = value;
  `define LOOP_CTRL_FREE(path, value) release path;

  // reset releases
  `define LOOP_CTRL_RESETS(apply) \
    `apply(ctrl.reset_sync.meta, 1'b1) \
    `apply(ctrl.reset_sync.rst_n_sync, 1'b1) \
    `apply(ctrl.counter.reset_sync.meta, 1'b1) \
    `apply(ctrl.counter.reset_sync.rst_n_sync, 1'b1) \
    `apply(ctrl.watch.reset_sync.meta, 1'b1) \
    `apply(ctrl.watch.reset_sync.rst_n_sync, 1'b1)

  // input flops as in lock, div4 and early followed
  `define LOOP_CTRL_INPUTS(apply) \
    `apply(ctrl.flag_flops.meta, flags_in_lock) \
    `apply(ctrl.flag_flops.q, flags_in_lock) \
    `apply(ctrl.return_flops.meta, 2'b00) \
    `apply(ctrl.return_flops.q, 2'b00)

  // falling-edge output register
  `define LOOP_CTRL_OUTPUTS(apply) \
    `apply(ctrl.dcode, dcode_preset) \
    `apply(ctrl.inj_en, 1'b1) \
    `apply(ctrl.hold_q, 1'b1) \
    `apply(ctrl.track, 1'b1)

  // registers: started in mode 0 at n = DIVIDE
  `define LOOP_CTRL_REGISTERS(apply) \
    `apply(ctrl.regs.start, 1'b1) \
    `apply(ctrl.regs.mode, 2'd0) \
    `apply(ctrl.regs.auto_recal, 1'b0) \
    `apply(ctrl.regs.n, 6'(DIVIDE)) \
    `apply(ctrl.regs.band_manual, 5'd16) \
    `apply(ctrl.regs.dcode_manual, 10'd512) \
    `apply(ctrl.regs.n_error, 1'b0) \
    `apply(ctrl.regs.restart, 1'b0) \
    `apply(ctrl.regs.mode_change, 1'b0)

  // sequencer in run after calibration
  `define LOOP_CTRL_SEQUENCER(apply) \
    `apply(ctrl.seq.st, ctrl.seq.RUN) \
    `apply(ctrl.seq.search_phase, ctrl.seq.SETTLE) \
    `apply(ctrl.seq.cal_phase, ctrl.seq.FIRST) \
    `apply(ctrl.seq.cal_after_wait, ctrl.seq.FINE) \
    `apply(ctrl.seq.timer, 11'd0) \
    `apply(ctrl.seq.div4_last, div4) \
    `apply(ctrl.seq.toggles, 4'd8) \
    `apply(ctrl.seq.bit_index, 3'd0) \
    `apply(ctrl.seq.search_final, 2'd0) \
    `apply(ctrl.seq.base, 5'(BAND)) \
    `apply(ctrl.seq.kept_valid, 1'b1) \
    `apply(ctrl.seq.kept_count, 9'd64) \
    `apply(ctrl.seq.above_valid, 1'b0) \
    `apply(ctrl.seq.above_band, 5'd0) \
    `apply(ctrl.seq.above_count, 9'd0) \
    `apply(ctrl.seq.done_last, 1'b0) \
    `apply(ctrl.seq.retried, 1'b0) \
    `apply(ctrl.seq.fallback_path, 1'b0) \
    `apply(ctrl.seq.lock_run, 7'd0) \
    `apply(ctrl.seq.step_up, 1'b0) \
    `apply(ctrl.seq.moved_up, 1'b0) \
    `apply(ctrl.seq.after_step, 1'b0) \
    `apply(ctrl.seq.retreat, 1'b0) \
    `apply(ctrl.seq.stride, 3'd1) \
    `apply(ctrl.seq.walk_up, 1'b0) \
    `apply(ctrl.seq.last_early, 1'b0) \
    `apply(ctrl.seq.fine_bit, 2'd0) \
    `apply(ctrl.seq.early_votes, 5'd0) \
    `apply(ctrl.seq.trim_samples, 8'd0) \
    `apply(ctrl.seq.trim_early, 9'd0) \
    `apply(ctrl.seq.count_enable, 1'b0) \
    `apply(ctrl.seq.en, 1'b1) \
    `apply(ctrl.seq.band, 5'(BAND)) \
    `apply(ctrl.seq.preset, 1'b0) \
    `apply(ctrl.seq.hold_next, 1'b1) \
    `apply(ctrl.seq.inj_next, 1'b1) \
    `apply(ctrl.seq.track_next, 1'b1) \
    `apply(ctrl.seq.dcode_next, dcode_preset) \
    `apply(ctrl.seq.lock, 1'b1) \
    `apply(ctrl.seq.inj_lock, 1'b1) \
    `apply(ctrl.seq.fallback, 1'b0) \
    `apply(ctrl.seq.cal_done, 1'b1) \
    `apply(ctrl.seq.cal_fail, 1'b0) \
    `apply(ctrl.seq.band_fail, 1'b0) \
    `apply(ctrl.seq.ref_lost, 1'b0) \
    `apply(ctrl.seq.preset_time, 10'd0) \
    `apply(ctrl.seq.pulse_pipe, 4'b1111) \
    `apply(ctrl.seq.inwin_history, 8'hff) \
    `apply(ctrl.seq.low_run, 5'd0) \
    `apply(ctrl.seq.high_run, 5'd0)

  // Gating: the slot starts at 0 with the gate at FIRST_GATE, so edge FIRST_GATE is the first left out
  // and its tracking edge follows two later. From the slot's wrap at edge 15 the LFSR, started at its
  // reset value, places one gate in each window of 16 as in the product.
  `define LOOP_CTRL_GATING(apply) \
    `apply(ctrl.seq.slot, 4'd0) \
    `apply(ctrl.seq.gate_slot, 4'(FIRST_GATE)) \
    `apply(ctrl.seq.lfsr, 8'h5a)

  // The heartbeat toggles on the first edge, and the missing-reference watch is held quiet until then,
  // because the reference is absent while div4 already runs.
  `define LOOP_CTRL_WATCH(apply) \
    `apply(ctrl.seq.beat_count, 4'd7) \
    `apply(ctrl.watch.beat_flops.meta, 1'b0) \
    `apply(ctrl.watch.beat_flops.q, 1'b0) \
    `apply(ctrl.watch.beat_last, 1'b0) \
    `apply(ctrl.watch.quiet, 3'd0) \
    `apply(ctrl.watch.missing, 1'b0)

  // band-search counter idle
  `define LOOP_CTRL_COUNTER(apply) \
    `apply(ctrl.counter.enable_flops.meta, 1'b0) \
    `apply(ctrl.counter.enable_flops.q, 1'b0) \
    `apply(ctrl.counter.enable_last, 1'b0) \
    `apply(ctrl.counter.count, 9'd64) \
    `apply(ctrl.counter.done, 1'b0)

  `define LOOP_CTRL_RUN_STATE(apply) \
    `LOOP_CTRL_RESETS(apply) `LOOP_CTRL_INPUTS(apply) `LOOP_CTRL_OUTPUTS(apply) `LOOP_CTRL_REGISTERS(apply) \
    `LOOP_CTRL_SEQUENCER(apply) `LOOP_CTRL_GATING(apply) `LOOP_CTRL_WATCH(apply) `LOOP_CTRL_COUNTER(apply)

  initial begin
    `LOOP_CTRL_RUN_STATE(LOOP_CTRL_HOLD)
    @(posedge refclk);
    `LOOP_CTRL_RUN_STATE(LOOP_CTRL_FREE)
  end
endmodule

`undef LOOP_CTRL_HOLD
`undef LOOP_CTRL_FREE
`undef LOOP_CTRL_RUN_STATE
`undef LOOP_CTRL_RESETS
`undef LOOP_CTRL_INPUTS
`undef LOOP_CTRL_OUTPUTS
`undef LOOP_CTRL_REGISTERS
`undef LOOP_CTRL_SEQUENCER
`undef LOOP_CTRL_GATING
`undef LOOP_CTRL_WATCH
`undef LOOP_CTRL_COUNTER
