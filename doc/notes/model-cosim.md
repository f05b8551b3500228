# Logic in the loop model

jamclk_ctrl runs in Icarus under d_cosim. With the bridge's output delay at 1 ps, the Icarus shim ran ahead of ngspice's time whenever ngspice rejected a step after a logic event ("time reversal in Icarus Shim VPI"), and the run stopped with "XSPICE time is behind vtime". The delay is now 1 ns, d_cosim's default, and the cold starts run through. The logic's outputs are static codes and levels that change on reference edges, so the added nanosecond moves nothing that the model measures.

The delay line was first a Verilog delay inside the wrapper. Icarus then ran ahead to each delayed pulse in the same way, so the line is now a chain of XSPICE buffers selected by the dcode bits. XSPICE gates take no delay under 1 ps, so the line's fixed part is shortened by the 21 gates in its path.

Icarus also refuses `ref` as a port name under SystemVerilog, where it is a keyword; the logic's clock port is `ref_clk`.
