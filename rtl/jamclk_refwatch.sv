module jamclk_refwatch (
    input  logic div4,
    input  logic rst_n,
    input  logic heartbeat,
    output logic missing
);
    localparam int LIMIT = 6;

    logic       rst_n_div4;
    logic       beat_sync;
    logic       beat_last;
    logic [2:0] quiet;

    jamclk_reset reset_sync (.clk(div4), .rst_n(rst_n), .rst_n_sync(rst_n_div4));
    jamclk_sync beat_flops (.clk(div4), .rst_n(rst_n_div4), .d(heartbeat), .q(beat_sync));

    // Heartbeat levels last 8 reference cycles (64 ns). Wherever the watch acts the loop is near lock,
    // where div4 runs at f_ref/4 (32 ns), so every level is seen and 6 quiet cycles mean a stopped
    // reference. Far from lock (band search) a level can be missed, and the hold that follows is harmless
    // under preset.
    always_ff @(posedge div4 or negedge rst_n_div4)
        if (!rst_n_div4) begin
            beat_last <= 1'b0;
            quiet <= '0;
            missing <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last)
                quiet <= '0;
            else if (quiet != 3'd7)
                quiet <= quiet + 3'd1;
            missing <= (beat_sync == beat_last) && (quiet >= 3'(LIMIT - 1));
        end
endmodule
