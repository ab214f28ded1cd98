`timescale 1ns/1ps

module wake_seq_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [4:0] tune1 = '0;
    logic [4:0] tune2 = '0;
    logic       clk_req, ready, busy, bias_en, dac_en, drv_en;
    logic [4:0] code1, code2;

    wake_seq dut (.*);

    int  failures = 0;
    int  unknowns = 0;
    bit  watch_unknown = 1'b0;
    real t_en_rise, t_en_fall;
    real t_bias_rise, t_clk_req_rise, t_busy_rise, t_dac_rise, t_drv_rise, t_ready_rise;
    real t_bias_fall, t_busy_fall, t_clk_req_fall, t_dac_fall, t_drv_fall, t_ready_fall;
    int  code1_changes;
    bit  keep_clock = 1'b0;

    // host clock: stopped while clk_req is low unless kept running, running 20 ns after it rises
    always begin
        wait (clk_req === 1'b1 || keep_clock);
        #20;
        while (clk_req === 1'b1 || keep_clock) begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
    end

    always @(posedge bias_en) t_bias_rise    = $realtime;
    always @(posedge clk_req) t_clk_req_rise = $realtime;
    always @(posedge busy)    t_busy_rise    = $realtime;
    always @(posedge dac_en)  t_dac_rise     = $realtime;
    always @(posedge drv_en)  t_drv_rise     = $realtime;
    always @(posedge ready)   t_ready_rise   = $realtime;
    always @(negedge bias_en) t_bias_fall    = $realtime;
    always @(negedge busy)    t_busy_fall    = $realtime;
    always @(negedge clk_req) t_clk_req_fall = $realtime;
    always @(negedge dac_en)  t_dac_fall     = $realtime;
    always @(negedge drv_en)  t_drv_fall     = $realtime;
    always @(negedge ready)   t_ready_fall   = $realtime;
    always @(code1)           code1_changes++;

    always @(clk_req or ready or busy or bias_en or dac_en or drv_en or code1 or code2)
        if (watch_unknown && (^{clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2}) === 1'bx) begin
            $error("unknown output at %.1f ns: %b", $realtime, {clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2});
            unknowns++;
            failures++;
        end

    // a hang or a lost clock must not pass by running out of events
    initial begin
        #20us;
        $fatal(1, "wake_seq_tb: time limit reached at %.1f ns", $realtime);
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $error("%s (at %.1f ns)", what, $realtime);
            failures++;
        end
    endtask

    task automatic check_time(input real got, input real want, input string what);
        check(got > want - 0.01 && got < want + 0.01,
              $sformatf("%s at %.2f ns, expected %.2f ns", what, got, want));
    endtask

    function automatic bit all_low();
        return {clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2} == '0;
    endfunction

    function automatic bit asleep();
        return {clk_req, ready, busy, bias_en, dac_en, drv_en} == '0;
    endfunction

    function automatic bit held_in_reset();
        return clk_req === 1'b1 && {ready, busy, bias_en, dac_en, drv_en, code1, code2} == '0;
    endfunction

    initial begin
        // reset from a stopped clock, which clk_req restarts
        #1;
        rst_n = 1'b0;
        #0.1;
        check(clk_req === 1'b1, "clk_req not raised by reset");
        #48.9;
        watch_unknown = 1'b1;
        if ($isunknown({clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2})) begin
            $error("unknown output in reset: %b", {clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2});
            unknowns++;
            failures++;
        end
        check(held_in_reset(), "outputs other than clk_req not low in reset");
        rst_n = 1'b1;
        #50;
        check(all_low(), "outputs not low after reset");

        // rise
        tune1 = 5'd0;
        tune2 = 5'd31;
        en = 1'b1;
        t_en_rise = $realtime;
        #0.1;
        check(bias_en && clk_req, "bias_en and clk_req not set by en at once");
        check(!busy && !dac_en && !drv_en && !ready, "sequence ahead of the synchroniser");
        #200;
        check_time(t_bias_rise - t_en_rise, 0.0, "bias_en rise");
        check_time(t_clk_req_rise - t_en_rise, 0.0, "clk_req rise");
        check_time(t_busy_rise - t_en_rise, 40.0, "busy rise");
        check_time(t_dac_rise - t_en_rise, 70.0, "dac_en rise");
        check_time(t_drv_rise - t_en_rise, 120.0, "drv_en rise");
        check_time(t_ready_rise - t_en_rise, 120.0, "ready rise");
        check(busy && bias_en && dac_en && drv_en && ready, "not in RUN");
        check(code1 == 5'd0 && code2 == 5'd31, "codes not registered");

        // code registration on one edge
        @(negedge clk);
        code1_changes = 0;
        tune1 = 5'b10101;
        tune2 = 5'b01010;
        #2;
        check(code1 == 5'd0 && code2 == 5'd31, "codes followed tune before the clock edge");
        @(posedge clk);
        #0.1;
        check(code1 == 5'b10101 && code2 == 5'b01010, "codes not taken on the next edge");
        check(code1_changes == 1, "code1 bits changed on more than one event");
        tune1 = 5'd0;
        tune2 = 5'd31;

        // fall, with en dropping between clock edges
        @(posedge clk);
        #3;
        en = 1'b0;
        t_en_fall = $realtime;
        #0.1;
        check(bias_en && clk_req && drv_en, "outputs dropped before the synchroniser");
        #150;
        check(t_drv_fall - t_en_fall > 20.0 && t_drv_fall - t_en_fall < 30.0,
              $sformatf("drv_en fell %.2f ns after en", t_drv_fall - t_en_fall));
        check_time(t_ready_fall, t_drv_fall, "ready fall");
        check_time(t_dac_fall - t_drv_fall, 20.0, "dac_en fall after drv_en");
        check_time(t_bias_fall - t_dac_fall, 20.0, "bias_en fall after dac_en");
        check(t_busy_fall >= t_bias_fall && t_clk_req_fall >= t_bias_fall,
              "busy or clk_req fell before bias_en");
        check(asleep(), "control outputs not low after the fall");
        #50;
        check(clk == 1'b0, "clock still running in sleep");

        // re-entry in TUNE: en returns before the dacs are due to drop
        en = 1'b1;
        #200;
        check(drv_en && ready, "not in RUN before the re-entry test");
        @(posedge clk);
        #3;
        en = 1'b0;
        t_drv_fall = -1.0;
        t_dac_fall = -1.0;
        t_bias_fall = -1.0;
        repeat (2) @(posedge clk);
        #3;
        en = 1'b1;
        #150;
        check(t_drv_fall > 0.0, "drv_en did not drop before re-entry from TUNE");
        check(t_dac_fall < 0.0, "dac_en dropped during re-entry from TUNE");
        check(t_bias_fall < 0.0, "bias_en dropped during re-entry from TUNE");
        check(drv_en && ready, "RUN not regained after re-entry from TUNE");

        // re-entry in BIAS: en returns after the dacs dropped
        @(posedge clk);
        #3;
        en = 1'b0;
        t_dac_fall = -1.0;
        t_bias_fall = -1.0;
        t_dac_rise = -1.0;
        repeat (4) @(posedge clk);
        #3;
        en = 1'b1;
        #150;
        check(t_dac_fall > 0.0, "dac_en did not drop before re-entry from BIAS");
        check(t_bias_fall < 0.0, "bias_en dropped during re-entry from BIAS");
        check(t_dac_rise > t_dac_fall && dac_en, "dac_en not regained after re-entry from BIAS");
        check(drv_en && ready, "RUN not regained after re-entry from BIAS");

        // asynchronous reset in RUN with en still high
        @(posedge clk);
        #2;
        rst_n = 1'b0;
        #0.1;
        check(held_in_reset(), "reset did not force every output but clk_req low");
        #20;
        check(held_in_reset(), "outputs left their reset state during reset");
        en = 1'b0;
        #50;
        rst_n = 1'b1;
        #50;
        check(all_low(), "outputs not low after reset with en low");

        // en pulse shorter than the clock restart
        en = 1'b1;
        #3;
        en = 1'b0;
        #200;
        check(asleep(), "short en pulse left the sequencer awake");

        // en pulse that ends while the synchroniser still holds it
        en = 1'b1;
        #35;
        en = 1'b0;
        #300;
        check(asleep(), "35 ns en pulse left the sequencer awake");
        en = 1'b1;
        t_en_rise = $realtime;
        #200;
        check_time(t_dac_rise - t_en_rise, 70.0, "dac_en rise after a 35 ns en pulse");
        check_time(t_drv_rise - t_en_rise, 120.0, "drv_en rise after a 35 ns en pulse");

        // codes held from dac_en to ready, then taken on the first edge in RUN
        en = 1'b0;
        #200;
        tune1 = 5'd3;
        tune2 = 5'd28;
        en = 1'b1;
        @(posedge dac_en);
        #0.1;
        check(code1 == 5'd3 && code2 == 5'd28, "codes not taken by dac_en");
        code1_changes = 0;
        @(negedge clk);
        tune1 = 5'd17;
        tune2 = 5'd12;
        @(posedge ready);
        #0.1;
        check(code1_changes == 0 && code1 == 5'd3 && code2 == 5'd28, "codes moved between dac_en and ready");
        @(posedge clk);
        #0.1;
        check(code1 == 5'd17 && code2 == 5'd12, "codes not taken on the first edge in RUN");

        // en just before a rising edge of a running clock, the shortest wake
        en = 1'b0;
        keep_clock = 1'b1;
        #200;
        check(asleep(), "sequencer awake with the clock kept running");
        @(posedge clk);
        #9.5;
        en = 1'b1;
        t_en_rise = $realtime;
        #200;
        check_time(t_busy_rise - t_en_rise, 20.5, "busy rise with the clock running");
        check_time(t_dac_rise - t_en_rise, 50.5, "dac_en rise with the clock running");
        check_time(t_ready_rise - t_en_rise, 100.5, "ready rise with the clock running");
        en = 1'b0;
        keep_clock = 1'b0;
        #200;
        check(asleep(), "sequencer awake after the last fall");

        $display("wake_seq_tb: failures = %0d", failures);
        $display("wake_seq_tb: reset_unknown = %0d", unknowns);
        if (failures != 0)
            $fatal(1, "wake_seq_tb: %0d failures", failures);
        $display("wake_seq_tb: all checks passed");
        $finish;
    end

endmodule
