# Clock port named ref

The first port list of jamclk_ctrl named its clock ref, as the architecture's port table does. Icarus (`iverilog -g2012`) and Verilator both refused the file at that port, because ref is a reserved word of SystemVerilog (an argument direction). The port is now ref_clk. Every other port keeps its name, and the model's wrapper connects the clock by the new name.
