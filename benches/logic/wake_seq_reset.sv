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
    int         clk_req_low_in_reset = 0;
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
                if (in_reset && i != 15 && outputs[i] === 1'b1) high_in_reset++;
            end
            if (in_reset && clk_req !== 1'b1) clk_req_low_in_reset++;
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

    // an output other than clk_req high in reset, or clk_req low, is an error apart from the count
    function automatic void show(input string name, input int unknown, input int high, input int clk_req_low);
        $display("%-25s %14d %22d %21d", name, unknown, high, clk_req_low);
        if (high != 0 || clk_req_low != 0)
            $display("ERROR: %s: %0d high output samples and %0d low clk_req samples in reset", name, high, clk_req_low);
    endfunction

    initial begin
        int total;

        wait (held_unknown.done && held_driven.done && driven_unknown.done && driven_driven.done);
        #1;
        total = held_unknown.unknown_bits + held_driven.unknown_bits
              + driven_unknown.unknown_bits + driven_driven.unknown_bits;
        $display("");
        $display("case                        unknown bits  high samples in reset  clk_req low in reset");
        show(held_unknown.NAME, held_unknown.unknown_bits, held_unknown.high_in_reset, held_unknown.clk_req_low_in_reset);
        show(held_driven.NAME, held_driven.unknown_bits, held_driven.high_in_reset, held_driven.clk_req_low_in_reset);
        show(driven_unknown.NAME, driven_unknown.unknown_bits, driven_unknown.high_in_reset, driven_unknown.clk_req_low_in_reset);
        show(driven_driven.NAME, driven_driven.unknown_bits, driven_driven.high_in_reset, driven_driven.clk_req_low_in_reset);
        $display("");
        $display("wake_seq_reset: reset_unknown = %0d", total);
        $display("wake_seq_reset: end of run at %.1f ns", $realtime);
        $finish;
    end

endmodule
