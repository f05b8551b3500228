`timescale 1fs/1fs

module ctrl_run_tb;
  localparam longint PERIOD = 64'd8_000_000;
  localparam int CYCLES = 64;

  logic        refclk = 1'b0;
  logic        div4 = 1'b0;
  logic        early = 1'b0;
  logic        inwin = 1'b1;
  logic [9:0]  dcode_preset = 10'd517;
  logic [25:0] dout;

  loop_ctrl dut (.din({refclk, div4, early, inwin, 1'b0, 1'b0, dcode_preset}), .dout(dout));

  logic [4:0] band;
  logic [5:0] n;
  logic [9:0] dcode;
  logic       en, preset, hold, inj_en, track;
  assign {band, n, dcode, en, preset, hold, inj_en, track} = dout;

  longint pre_fs;
  int     failures;
  bit     missing_seen;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("loop_ctrl.fail %s (at %0.3f ns)", message, $realtime * 1e-6);
    end
  endtask

  // div4 runs at f_ref/4 from time 0, as the ring does in the deck before the first reference edge
  initial forever #(PERIOD * 2) div4 = ~div4;

  always @(posedge dut.ctrl.missing)
    missing_seen = 1'b1;

  initial begin
    int pre_ns;
    int gated[$];
    int opened[$];
    failures = 0;
    missing_seen = 1'b0;
    if (!$value$plusargs("pre_ns=%d", pre_ns))
      pre_ns = 40;
    pre_fs = longint'(pre_ns) * 1_000_000;

    // without the wrapper's hold on the missing-reference watch
    if ($test$plusargs("unheld")) begin
      #1;
      release dut.ctrl.watch.quiet;
      release dut.ctrl.watch.missing;
    end

    // outputs just after time 0
    #1000;
    $display("loop_ctrl.start band %0d n %0d dcode %0d en %b preset %b hold %b inj_en %b track %b state %0d",
             band, n, dcode, en, preset, hold, inj_en, track, dut.ctrl.state);
    check(dut.ctrl.state == 4'd5, $sformatf("state %0d, not run", dut.ctrl.state));
    check(band == 5'd22 && n == 6'd32, $sformatf("band %0d and n %0d, not 22 and 32", band, n));
    check(dcode == 10'd517, $sformatf("dcode %0d, not the preset 517", dcode));
    check(en && !preset && hold && inj_en && track, "en, preset, hold, inj_en or track not as in run");
    check(dut.ctrl.lock && dut.ctrl.flags[1] && dut.ctrl.flags[3] && !dut.ctrl.fallback,
          "lock, inj_lock or cal_done clear, or fallback set");

    // the preset is followed until the first edge
    #(pre_fs / 2 - 1000) dcode_preset = 10'd523;
    #1000;
    check(dcode == 10'd523, $sformatf("dcode %0d did not follow the preset to 523", dcode));
    #(pre_fs - pre_fs / 2 - 1000);

    // reference from here on, edges counted from 0; a pulse is left out where inj_en is low at its edge,
    // and the pump is open where hold is low
    for (int edge_index = 0; edge_index < CYCLES; edge_index++) begin
      refclk = 1'b1;
      #1;
      if (!inj_en)
        gated.push_back(edge_index);
      if (!hold)
        opened.push_back(edge_index);
      early = edge_index % 2;
      #(PERIOD / 2 - 1) refclk = 1'b0;
      #(PERIOD / 2);
    end

    $write("loop_ctrl.gated");
    foreach (gated[i]) $write(" %0d", gated[i]);
    $write("\nloop_ctrl.tracking");
    foreach (opened[i]) $write(" %0d", opened[i]);
    $write("\n");
    check(gated.size() == 4, $sformatf("%0d pulses left out in %0d cycles, not 4", gated.size(), CYCLES));
    check(opened.size() == gated.size(), "not one tracking edge for each gated one");
    foreach (gated[i])
      if (i < opened.size())
        check(opened[i] == gated[i] + 2, $sformatf("tracking at edge %0d after a gate at %0d", opened[i], gated[i]));
    check(gated.size() > 0 && gated[0] == 12, "the first gate is not at edge 12");
    check(dcode == 10'd523, $sformatf("dcode %0d moved from the preset", dcode));
    check(dut.ctrl.state == 4'd5 && dut.ctrl.lock, "left run or lost lock");
    check(!missing_seen, "the missing-reference watch fired");
    $display("loop_ctrl.summary pre_ns=%0d missing=%0d failures=%0d", pre_ns, missing_seen, failures);
    $finish;
  end
endmodule
