`timescale 1fs/1fs

// jamclk_ctrl packed into one input and one output vector for d_cosim, with the register writes of a
// cold start
module jamclk_model (
    input  logic [5:0]  din,
    output logic [21:0] dout
);
  `include "model_params.svh"

  logic refclk, div4, early, inwin, vlo, vhi;
  assign {refclk, div4, early, inwin, vlo, vhi} = din;

  logic        rst_n = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [15:0] wdata = 16'd0;
  logic        write = 1'b0;
  logic [15:0] rdata;
  logic        en, preset, hold, inj_en, track, lock, fallback;
  logic [4:0]  band;
  logic [5:0]  n;
  logic [9:0]  dcode;

  // reset for four reference cycles, then n, then start
  integer cycle = 0;
  always @(negedge refclk) begin
    cycle <= cycle + 1;
    write <= 1'b0;
    if (cycle == 4)
      rst_n <= 1'b1;
    if (cycle == 6) begin
      addr <= 3'd1;
      wdata <= DIVIDE;
      write <= 1'b1;
    end
    if (cycle == 7) begin
      addr <= 3'd0;
      wdata <= CTRL_WORD;
      write <= 1'b1;
    end
  end

  jamclk_ctrl ctrl (
      .ref_clk(refclk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
      .div4(div4), .early(early), .inwin(inwin), .vlo(vlo), .vhi(vhi),
      .en(en), .band(band), .n(n), .dcode(dcode),
      .preset(preset), .hold(hold), .inj_en(inj_en), .track(track), .lock(lock), .fallback(fallback));

  assign dout = {band, preset, hold, inj_en, track, lock, fallback, en, dcode};
endmodule
