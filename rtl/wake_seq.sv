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
    localparam int BIAS_RISE = 3;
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
    logic       reset_meta;
    logic       reset_n;
    logic       en_meta;
    logic       en_sync;
    logic [4:0] code1_q;
    logic [4:0] code2_q;

    // reset synchroniser
    // rst_n clears at once and is let go on the second clock edge after it rises. clk_req is
    // high while rst_n is low, so a reset held from power-up, which brings no falling edge in
    // simulation, still clears every flop on the clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // en synchroniser
    // it is cleared by rst_n itself and its release is untimed, because en_sync takes the
    // cleared en_meta on that edge and en_meta samples an asynchronous input anyway. the state
    // flops leave reset by the edge on which en_sync can first be high, so a release left
    // unfinished by a stopped clock never lengthens the next wake.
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

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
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
    // they hold through TUNE, so the dacs settle to one code before ready, and in OFF, so the
    // code lines stay still in sleep
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code1_q <= '0;
            code2_q <= '0;
        end else if (state == BIAS || state == RUN) begin
            code1_q <= tune1;
            code2_q <= tune2;
        end
    end

    // en reaches bias_en and clk_req through gates, so the bias starts before the clock does
    // clk_req also holds the clock while the synchroniser carries a 1, because an en pulse
    // that ends inside it would otherwise stay there with the clock stopped and cut the
    // bias dwell of the next wake
    // every output but clk_req is gated by rst_n, so reset holds it low whatever the flip-flops hold
    assign busy    = rst_n & (state != OFF);
    assign clk_req = ~rst_n | en | busy | en_meta | en_sync;
    assign bias_en = rst_n & (en | busy);
    assign dac_en  = rst_n & state[1];
    assign drv_en  = rst_n & (state == RUN);
    assign ready   = rst_n & (state == RUN);
    assign code1   = {5{rst_n}} & code1_q;
    assign code2   = {5{rst_n}} & code2_q;

endmodule
