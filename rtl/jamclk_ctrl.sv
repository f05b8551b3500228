module jamclk_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    // register port
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // analog flags
    input  logic        div4,
    input  logic        early,
    input  logic        inwin,
    input  logic        vlo,
    input  logic        vhi,

    // codes
    output logic        en,
    output logic [4:0]  band,
    output logic [5:0]  n,
    output logic [9:0]  dcode,

    // loop controls
    output logic        preset,
    output logic        hold,
    output logic        inj_en,
    output logic        track,

    output logic        lock,
    output logic        fallback
);
    logic       rst_n_ref;

    logic       start;
    logic [1:0] mode;
    logic       auto_recal;
    logic [4:0] band_manual;
    logic [9:0] dcode_manual;
    logic       n_error;
    logic       restart;
    logic       mode_change;

    logic       div4_s;
    logic       early_s;
    logic       inwin_s;
    logic       vlo_s;
    logic       vhi_s;

    logic       count_enable;
    logic [8:0] count;
    logic       count_done;
    logic       count_done_s;
    logic       heartbeat;
    logic       missing;
    logic       missing_s;

    logic       hold_next;
    logic       inj_next;
    logic       track_next;
    logic [9:0] dcode_next;
    logic       hold_q;
    logic       lock_q;

    logic       inj_lock;
    logic       cal_done;
    logic       cal_fail;
    logic       band_fail;
    logic       ref_lost;
    logic       watching;
    logic [3:0] state;
    logic [7:0] flags;

    jamclk_reset reset_sync (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_n_ref));

    jamclk_sync #(.WIDTH(5)) flag_flops (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .d({div4, early, inwin, vlo, vhi}),
        .q({div4_s, early_s, inwin_s, vlo_s, vhi_s})
    );

    jamclk_sync #(.WIDTH(2)) return_flops (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .d({count_done, missing}),
        .q({count_done_s, missing_s})
    );

    jamclk_count counter (
        .div4(div4), .rst_n(rst_n),
        .enable(count_enable), .count(count), .done(count_done)
    );

    jamclk_refwatch watch (
        .div4(div4), .rst_n(rst_n),
        .heartbeat(heartbeat), .missing(missing)
    );

    jamclk_regs regs (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
        .start(start), .mode(mode), .auto_recal(auto_recal), .n(n),
        .band_manual(band_manual), .dcode_manual(dcode_manual),
        .n_error(n_error), .restart(restart), .mode_change(mode_change),
        .band(band), .dcode(dcode),
        .flags(flags),
        .state(state)
    );

    jamclk_seq seq (
        .clk(ref_clk), .rst_n(rst_n_ref),
        .start(start), .mode(mode), .auto_recal(auto_recal),
        .band_manual(band_manual), .dcode_manual(dcode_manual), .restart(restart), .mode_change(mode_change),
        .div4_s(div4_s), .early_s(early_s), .inwin_s(inwin_s), .vlo_s(vlo_s), .vhi_s(vhi_s),
        .missing_s(missing_s), .inj_present(inj_en),
        .count_enable(count_enable), .count(count), .count_done_s(count_done_s),
        .heartbeat(heartbeat),
        .en(en), .band(band), .preset(preset),
        .hold_next(hold_next), .inj_next(inj_next), .track_next(track_next), .dcode_next(dcode_next),
        .lock(lock_q), .inj_lock(inj_lock), .fallback(fallback),
        .cal_done(cal_done), .cal_fail(cal_fail), .band_fail(band_fail), .ref_lost(ref_lost),
        .watching(watching), .state(state)
    );

    // The pulser and the tracking pulse fire within about 2 ns of the rising edge of ref_clk, so dcode,
    // inj_en, hold and track are retimed to the falling edge, where a change cannot cut a pulse.
    always_ff @(negedge ref_clk or negedge rst_n_ref)
        if (!rst_n_ref) begin
            dcode <= 10'd512;
            inj_en <= 1'b0;
            hold_q <= 1'b0;
            track <= 1'b0;
        end else begin
            dcode <= dcode_next;
            inj_en <= inj_next;
            hold_q <= hold_next;
            track <= track_next;
        end

    // A missing reference stops every ref flop, so hold, lock and the STATUS flags take it from the div4
    // domain directly. The flags follow it only past the band search, where div4 runs near f_ref/4.
    assign hold = hold_q | missing;
    assign lock = lock_q & ~missing;
    assign flags = {n_error, ref_lost | (missing & watching), band_fail, cal_fail, cal_done, fallback,
                    inj_lock & ~missing, lock};
endmodule
