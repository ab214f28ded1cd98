`timescale 1ns/1ps

module wake_seq_reset_case #(
    parameter string NAME   = "",
    parameter bit    EDGE   = 1'b0,
    parameter bit    DRIVEN = 1'b0
);

    // rst_n low from its declaration reaches the flops with no event at all, while a process
    // that drives it low at time 0 gives them a falling edge
    logic       rst_n = EDGE ? 1'bx : 1'b0;
    logic       en = DRIVEN ? 1'b1 : 1'bx;
    logic [4:0] tune1 = DRIVEN ? 5'b10110 : 5'bx;
    logic [4:0] tune2 = DRIVEN ? 5'b01001 : 5'bx;
    logic       clk_known = DRIVEN;
    logic       host_clk = 1'b0;
    wire        clk = clk_known ? host_clk : 1'bx;
    logic       clk_req, ready, busy, bias_en, dac_en, drv_en;
    logic [4:0] code1, code2;

    wake_seq dut (.*);

    wire [15:0] outputs = {clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2};
    string      names [16] = '{"code2[0]", "code2[1]", "code2[2]", "code2[3]", "code2[4]",
                               "code1[0]", "code1[1]", "code1[2]", "code1[3]", "code1[4]",
                               "drv_en", "dac_en", "bias_en", "busy", "ready", "clk_req"};
    string      phase = "reset, inputs as at time 0";
    bit         in_reset = 1'b1;
    bit         seen [16];
    int         unknown_bits = 0;
    int         high_in_reset = 0;
    bit         done = 1'b0;

    // host clock, stopped while clk_req is low
    always begin
        wait (clk_req === 1'b1);
        #20;
        while (clk_req === 1'b1) begin
            host_clk = 1'b1;
            #5;
            host_clk = 1'b0;
            #5;
        end
    end

    // outputs sampled between the 1 ns steps of the stimulus and the clock
    initial begin
        #0.5;
        while (!done) begin
            for (int i = 0; i < 16; i++) begin
                if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen[i]) begin
                    seen[i] = 1'b1;
                    unknown_bits++;
                    $display("%s: %s is %b at %.1f ns (%s)", NAME, names[i], outputs[i], $realtime, phase);
                end
                if (in_reset && outputs[i] === 1'b1) high_in_reset++;
            end
            #1;
        end
    end

    initial begin
        if (EDGE) rst_n = 1'b0;
        #100;

        phase = "reset, inputs known";
        clk_known = 1'b1;
        if (!DRIVEN) begin
            en = 1'b0;
            tune1 = 5'b00111;
            tune2 = 5'b11000;
        end
        #100;

        phase = "released";
        rst_n = 1'b1;
        in_reset = 1'b0;
        #300;

        phase = "wake";
        en = 1'b1;
        tune1 = 5'b11001;
        tune2 = 5'b00110;
        #200;

        phase = "sleep";
        en = 1'b0;
        #200;
        done = 1'b1;
    end

endmodule

module wake_seq_reset;

    wake_seq_reset_case #(.NAME("held_low_inputs_unknown"),   .EDGE(1'b0), .DRIVEN(1'b0)) held_unknown ();
    wake_seq_reset_case #(.NAME("held_low_inputs_driven"),    .EDGE(1'b0), .DRIVEN(1'b1)) held_driven ();
    wake_seq_reset_case #(.NAME("driven_low_inputs_unknown"), .EDGE(1'b1), .DRIVEN(1'b0)) driven_unknown ();
    wake_seq_reset_case #(.NAME("driven_low_inputs_driven"),  .EDGE(1'b1), .DRIVEN(1'b1)) driven_driven ();

    initial begin
        #50us;
        $fatal(1, "wake_seq_reset: time limit reached at %.1f ns", $realtime);
    end

    initial begin
        int total;

        wait (held_unknown.done && held_driven.done && driven_unknown.done && driven_driven.done);
        #1;
        total = held_unknown.unknown_bits + held_driven.unknown_bits
              + driven_unknown.unknown_bits + driven_driven.unknown_bits;
        $display("");
        $display("case                        unknown bits  high samples in reset");
        $display("held_low_inputs_unknown   %14d %22d", held_unknown.unknown_bits, held_unknown.high_in_reset);
        $display("held_low_inputs_driven    %14d %22d", held_driven.unknown_bits, held_driven.high_in_reset);
        $display("driven_low_inputs_unknown %14d %22d", driven_unknown.unknown_bits, driven_unknown.high_in_reset);
        $display("driven_low_inputs_driven  %14d %22d", driven_driven.unknown_bits, driven_driven.high_in_reset);
        $display("");
        $display("wake_seq_reset: reset_unknown = %0d", total);
        $display("wake_seq_reset: end of run at %.1f ns", $realtime);
        $finish;
    end

endmodule
