module jamclk_count (
    input  logic       div4,
    input  logic       rst_n,
    input  logic       enable,
    output logic [8:0] count,
    output logic       done
);
    logic rst_n_div4;
    logic enable_sync;
    logic enable_last;

    jamclk_reset reset_sync (.clk(div4), .rst_n(rst_n), .rst_n_sync(rst_n_div4));
    jamclk_sync enable_flops (.clk(div4), .rst_n(rst_n_div4), .d(enable), .q(enable_sync));

    // the first edge of a window clears to one, so the count is the number of edges seen
    always_ff @(posedge div4 or negedge rst_n_div4)
        if (!rst_n_div4) begin
            enable_last <= 1'b0;
            count <= '0;
            done <= 1'b0;
        end else begin
            enable_last <= enable_sync;
            if (enable_sync && !enable_last)
                count <= 9'd1;
            else if (enable_sync && count != '1)
                count <= count + 9'd1;
            if (enable_last && !enable_sync)
                done <= ~done;
        end
endmodule
