`timescale 1ns/1ps

module wake_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] tune1,
    input  logic [4:0] tune2,
    output logic       clk_req,
    output logic       ready,
    output logic       busy,
    output logic       bias_en,
    output logic       dac_en,
    output logic       drv_en,
    output logic [4:0] code1,
    output logic [4:0] code2
);

    // dwell in cycles, on the way up and on the way down
    localparam int BIAS_RISE = 2;
    localparam int TUNE_RISE = 5;
    localparam int TUNE_FALL = 2;
    localparam int BIAS_FALL = 2;

    // gray-coded, so every output decodes from one changing bit
    typedef enum logic [1:0] {
        OFF  = 2'b00,
        BIAS = 2'b01,
        TUNE = 2'b11,
        RUN  = 2'b10
    } state_t;

    state_t     state;
    logic [2:0] dwell;
    logic       en_meta;
    logic       en_sync;
    logic [4:0] code1_q;
    logic [4:0] code2_q;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // a reversal of en keeps the dwell already spent in the current step
    function automatic logic done(input logic [2:0] count, input int cycles);
        return int'(count) >= cycles - 1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            dwell <= '0;
        end else begin
            case (state)
                OFF:
                    if (en_sync) begin
                        state <= BIAS;
                        dwell <= '0;
                    end
                BIAS:
                    if (en_sync && done(dwell, BIAS_RISE)) begin
                        state <= TUNE;
                        dwell <= '0;
                    end else if (!en_sync && done(dwell, BIAS_FALL)) begin
                        state <= OFF;
                        dwell <= '0;
                    end else if (dwell != '1) begin
                        dwell <= dwell + 3'd1;
                    end
                TUNE:
                    if (en_sync && done(dwell, TUNE_RISE)) begin
                        state <= RUN;
                        dwell <= '0;
                    end else if (!en_sync && done(dwell, TUNE_FALL)) begin
                        state <= BIAS;
                        dwell <= '0;
                    end else if (dwell != '1) begin
                        dwell <= dwell + 3'd1;
                    end
                RUN:
                    if (!en_sync) begin
                        state <= TUNE;
                        dwell <= '0;
                    end
                default: begin
                    state <= OFF;
                    dwell <= '0;
                end
            endcase
        end
    end

    // tuner codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code1_q <= '0;
            code2_q <= '0;
        end else begin
            code1_q <= tune1;
            code2_q <= tune2;
        end
    end

    // en reaches bias_en and clk_req through gates, so the bias starts before the clock does
    // clk_req also holds the clock while the synchroniser carries a 1, because an en pulse
    // that ends inside it would otherwise stay there with the clock stopped and cut the
    // bias dwell of the next wake
    // every output is gated by rst_n, so reset holds it low whatever the flip-flops hold
    assign busy    = rst_n & (state != OFF);
    assign clk_req = rst_n & (en | busy | en_meta | en_sync);
    assign bias_en = rst_n & (en | busy);
    assign dac_en  = rst_n & state[1];
    assign drv_en  = rst_n & (state == RUN);
    assign ready   = rst_n & (state == RUN);
    assign code1   = {5{rst_n}} & code1_q;
    assign code2   = {5{rst_n}} & code2_q;

endmodule
