module jamclk_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    output logic        start,
    output logic [1:0]  mode,
    output logic        auto_recal,
    output logic [5:0]  n,
    output logic [4:0]  band_manual,
    output logic [9:0]  dcode_manual,
    output logic        n_error,
    output logic        restart,
    output logic        mode_change,

    input  logic [4:0]  band,
    input  logic [9:0]  dcode,
    input  logic [7:0]  flags,
    input  logic [3:0]  state
);
    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] DCODE = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;

    localparam logic [1:0] MANUAL = 2'd2;

    logic       n_valid;
    logic [1:0] mode_written;

    assign n_valid = wdata[5:0] >= 6'd16 && wdata[5:0] <= 6'd32 && wdata[15:6] == '0;
    assign mode_written = wdata[2:1] == 2'd3 ? 2'd1 : wdata[2:1];

    // A valid n, a change to manual mode or a manual band in manual mode starts again from the band search.
    // Any other change of mode keeps the band, and mode 3 is stored as 1.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start <= 1'b0;
            mode <= 2'd0;
            auto_recal <= 1'b0;
            n <= 6'd32;
            band_manual <= 5'd16;
            dcode_manual <= 10'd512;
            n_error <= 1'b0;
            restart <= 1'b0;
            mode_change <= 1'b0;
        end else begin
            restart <= 1'b0;
            mode_change <= 1'b0;
            if (write)
                case (addr)
                    CTRL: begin
                        start <= wdata[0];
                        mode <= mode_written;
                        auto_recal <= wdata[3];
                        restart <= mode_written != mode && mode_written == MANUAL;
                        mode_change <= mode_written != mode && mode_written != MANUAL;
                    end
                    NDIV:
                        if (n_valid) begin
                            n <= wdata[5:0];
                            n_error <= 1'b0;
                            restart <= 1'b1;
                        end else
                            n_error <= 1'b1;
                    BAND: begin
                        band_manual <= wdata[4:0];
                        restart <= mode == MANUAL;
                    end
                    DCODE: dcode_manual <= wdata[9:0];
                    default: ;
                endcase
        end

    always_comb
        case (addr)
            CTRL: rdata = {12'd0, auto_recal, mode, start};
            NDIV: rdata = {10'd0, n};
            BAND: rdata = {11'd0, mode == MANUAL ? band_manual : band};
            DCODE: rdata = {6'd0, mode == MANUAL ? dcode_manual : dcode};
            STATUS: rdata = {4'd0, state, flags};
            default: rdata = '0;
        endcase
endmodule
