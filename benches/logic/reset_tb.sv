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

    // div4 at f_ref/4 once it runs, as near lock
    bit div4_running;
    initial forever begin
        #16000;
        if (div4_running)
            div4 = ~div4;
    end

    // early as the delay line would give it with its zero at code 560, so the calibration ends in run
    always @(posedge ref_clk)
        if (div4_running)
            early <= dcode < 10'd560;

    int unknown;
    int checks;
    string visited;
    bit [13:0] seen;
    bit [8:0] states;

    always @(dut.seq.st)
        if (!$isunknown(dut.seq.st) && int'(dut.seq.st) < 9)
            states[dut.seq.st] = 1'b1;

    // each output port counts once, however often it is unknown; the last three are the div4-domain flops
    task automatic sample(input string when);
        logic [13:0] port_unknown;
        port_unknown = {$isunknown(rdata), $isunknown(en), $isunknown(band), $isunknown(n), $isunknown(dcode),
                        $isunknown(preset), $isunknown(hold), $isunknown(inj_en), $isunknown(track),
                        $isunknown(lock), $isunknown(fallback),
                        $isunknown(dut.count), $isunknown(dut.count_done), $isunknown(dut.missing)};
        checks++;
        if (port_unknown != '0)
            $display("logic.reset unknown %s: rdata %b en %b band %b n %b dcode %b preset %b hold %b inj_en %b track %b lock %b fallback %b count %b done %b missing %b",
                     when, rdata, en, band, n, dcode, preset, hold, inj_en, track, lock, fallback,
                     dut.count, dut.count_done, dut.missing);
        seen = seen | port_unknown;
    endtask

    task automatic sample_all(input string when);
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #1 sample($sformatf("%s, address %0d", when, a));
        end
    endtask

    task automatic write_register(input logic [2:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        addr = address;
        wdata = data;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    initial begin
        seen = '0;
        states = '0;
        checks = 0;
        div4_running = 1'b0;

        // inputs unknown and div4 still, as at power-up before vcc
        {div4, early, inwin, vlo, vhi} = 'x;
        write = 1'b0;
        wdata = 'x;
        addr = 3'd0;
        rst_n = 1'b1;
        #20000 rst_n = 1'b0;
        #1;
        sample_all("in reset");
        #40000;
        {div4, early, inwin, vlo, vhi} = '0;
        repeat (8) begin
            @(negedge ref_clk);
            sample_all("in reset with the inputs known");
        end

        // release with div4 still, then let div4 run and start
        rst_n = 1'b1;
        repeat (50) begin
            @(negedge ref_clk);
            sample_all("after reset, div4 still");
        end
        div4_running = 1'b1;
        inwin = 1'b1;
        repeat (20) begin
            @(negedge ref_clk);
            sample_all("div4 running");
        end
        write_register(3'd1, 16'd32);
        write_register(3'd0, 16'h0001);

        // bias wait, band search, acquire, calibration and run
        for (int cycle = 0; cycle < 6000 && !states[5]; cycle++) begin
            @(negedge ref_clk);
            sample_all("after start");
        end
        repeat (100) begin
            @(negedge ref_clk);
            sample_all("in run");
        end

        unknown = $countones(seen);
        visited = "";
        for (int state = 0; state < 9; state++)
            if (states[state])
                visited = {visited, $sformatf("%0d", state)};
        $display("logic.reset checks=%0d unknown_outputs=%0d states=%s", checks, unknown, visited);
        $finish;
    end
endmodule
