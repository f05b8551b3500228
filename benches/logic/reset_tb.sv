`timescale 1ps / 1fs

module reset_tb;
    logic        ref_clk = 1'b0;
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

    always #4000 ref_clk = ~ref_clk;

    int unknown;
    int checks;
    bit [10:0] seen;

    // each output port counts once, however often it is unknown
    task automatic sample(input string when);
        logic [10:0] port_unknown;
        port_unknown = {$isunknown(rdata), $isunknown(en), $isunknown(band), $isunknown(n), $isunknown(dcode),
                        $isunknown(preset), $isunknown(hold), $isunknown(inj_en), $isunknown(track),
                        $isunknown(lock), $isunknown(fallback)};
        checks++;
        if (port_unknown != '0)
            $display("logic.reset unknown %s: rdata %b en %b band %b n %b dcode %b preset %b hold %b inj_en %b track %b lock %b fallback %b",
                     when, rdata, en, band, n, dcode, preset, hold, inj_en, track, lock, fallback);
        seen = seen | port_unknown;
    endtask

    initial begin
        seen = '0;
        checks = 0;
        // inputs unknown and div4 still, as at power-up before vcc
        {div4, early, inwin, vlo, vhi} = 'x;
        write = 1'b0;
        wdata = 'x;
        addr = 3'd0;
        rst_n = 1'b1;
        #20000 rst_n = 1'b0;
        #1;
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #1 sample($sformatf("in reset, address %0d", a));
        end
        #40000;
        {div4, early, inwin, vlo, vhi} = '0;
        rst_n = 1'b1;
        repeat (50) begin
            @(negedge ref_clk);
            for (int a = 0; a < 8; a++) begin
                addr = 3'(a);
                #1 sample($sformatf("after reset, address %0d", a));
            end
        end
        unknown = $countones(seen);
        $display("logic.reset checks=%0d unknown_outputs=%0d", checks, unknown);
        $finish;
    end
endmodule
