`timescale 1ns/1ps

module wake_seq_check;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [4:0] tune1 = '0;
    logic [4:0] tune2 = '0;
    logic       clk_req, ready, busy, bias_en, dac_en, drv_en;
    logic [4:0] code1, code2;

    wake_seq dut (.*);

    typedef struct packed {
        logic       clk_req;
        logic       ready;
        logic       busy;
        logic       bias_en;
        logic       dac_en;
        logic       drv_en;
        logic [4:0] code1;
        logic [4:0] code2;
    } outputs_t;

    // reference model
    localparam int OFF  = 0;
    localparam int BIAS = 1;
    localparam int TUNE = 2;
    localparam int RUN  = 3;

    function automatic int rise_dwell(input int at);
        return at == BIAS ? 3 : at == TUNE ? 5 : 0;
    endfunction

    function automatic int fall_dwell(input int at);
        return at == BIAS ? 2 : at == TUNE ? 2 : 0;
    endfunction

    int         step = OFF;
    int         spent = 0;
    bit         rising = 1'b0;
    bit         sync1 = 1'b0;
    bit         sync2 = 1'b0;
    logic [4:0] model_code1 = '0;
    logic [4:0] model_code2 = '0;

    // coverage
    int wake_hits = 0;
    int reversal_hits [4][8][2];
    int reset_hits [4][8][2];
    int reset_off_hits [2];
    int code1_hits [32];
    int code2_hits [32];
    int held_hits = 0;

    function automatic outputs_t model_outputs();
        outputs_t o;
        bit awake = step != OFF;
        o.clk_req = !rst_n || en || awake || sync1 || sync2;
        o.bias_en = rst_n && (en || awake);
        o.busy    = awake;
        o.dac_en  = step >= TUNE;
        o.drv_en  = step == RUN;
        o.ready   = step == RUN;
        o.code1   = model_code1;
        o.code2   = model_code2;
        return o;
    endfunction

    function automatic outputs_t dut_outputs();
        return '{clk_req, ready, busy, bias_en, dac_en, drv_en, code1, code2};
    endfunction

    function automatic void model_reset();
        step = OFF;
        spent = 0;
        rising = 1'b0;
        sync1 = 1'b0;
        sync2 = 1'b0;
        model_code1 = '0;
        model_code2 = '0;
    endfunction

    function automatic void model_clock();
        bit wake = sync2;
        bit load = step == BIAS || step == RUN;

        if (step == RUN) begin
            code1_hits[tune1]++;
            code2_hits[tune2]++;
        end
        if (step == TUNE && (tune1 != model_code1 || tune2 != model_code2)) held_hits++;

        if (step == OFF) begin
            if (wake) wake_hits++;
        end else if (wake != rising) begin
            reversal_hits[step][spent][wake]++;
        end

        // a step is left once its dwell in the present direction is spent, counting the
        // cycles already spent in it before en reversed
        if (step == OFF) begin
            if (wake) begin
                step = BIAS;
                spent = 0;
                rising = 1'b1;
            end
        end else if (step == RUN) begin
            if (!wake) begin
                step = TUNE;
                spent = 0;
                rising = 1'b0;
            end
        end else begin
            rising = wake;
            if (spent + 1 >= (wake ? rise_dwell(step) : fall_dwell(step))) begin
                step = wake ? step + 1 : step - 1;
                spent = 0;
            end else begin
                spent++;
            end
        end

        sync2 = sync1;
        sync1 = en;
        if (load) begin
            model_code1 = tune1;
            model_code2 = tune2;
        end
    endfunction

    always @(posedge clk)
        if (rst_n) model_clock();

    always @(negedge rst_n) begin
        if (step == OFF)
            reset_off_hits[sync1 || sync2]++;
        else
            reset_hits[step][spent][rising]++;
        model_reset();
    end

    // host clock, stopped while clk_req is low unless the host keeps it running
    realtime origin = 0.0;
    bit      clock_on = 1'b0;
    bit      keep_clock = 1'b0;

    always begin
        wait (clk_req || keep_clock);
        origin = $realtime + 20.0;
        clock_on = 1'b1;
        #20;
        while (clk_req || keep_clock) begin
            clk = 1'b1;
            #5;
            clk = 1'b0;
            #5;
        end
        clock_on = 1'b0;
    end

    // random numbers, xorshift with a fixed seed
    int unsigned seed = 32'h2f6e_2b1d;

    function automatic int unsigned pick(input int unsigned span);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed % span;
    endfunction

    // bookkeeping
    string section = "power_up";
    string sections [$];
    int    section_cases [string];
    int    section_compares [string];
    int    section_mismatches [string];
    int    compares = 0;
    int    mismatches = 0;
    int    table_errors = 0;
    int    stalls = 0;
    int    traces_shown = 0;
    int    lines_shown = 0;
    bit    in_mismatch = 1'b0;
    string trace [$];

    function automatic string show(input outputs_t o);
        return $sformatf("%b %b %b %b %b %b %2d %2d",
                         o.clk_req, o.ready, o.busy, o.bias_en, o.dac_en, o.drv_en, o.code1, o.code2);
    endfunction

    function automatic string differences(input outputs_t got, input outputs_t want);
        string list = "";
        if (got.clk_req != want.clk_req) list = {list, " clk_req"};
        if (got.ready   != want.ready)   list = {list, " ready"};
        if (got.busy    != want.busy)    list = {list, " busy"};
        if (got.bias_en != want.bias_en) list = {list, " bias_en"};
        if (got.dac_en  != want.dac_en)  list = {list, " dac_en"};
        if (got.drv_en  != want.drv_en)  list = {list, " drv_en"};
        if (got.code1   != want.code1)   list = {list, " code1"};
        if (got.code2   != want.code2)   list = {list, " code2"};
        return list;
    endfunction

    function automatic int count_differences(input outputs_t got, input outputs_t want);
        return int'(got.clk_req != want.clk_req) + int'(got.ready != want.ready)
             + int'(got.busy != want.busy) + int'(got.bias_en != want.bias_en)
             + int'(got.dac_en != want.dac_en) + int'(got.drv_en != want.drv_en)
             + int'(got.code1 != want.code1) + int'(got.code2 != want.code2);
    endfunction

    function automatic void compare(input string moment);
        outputs_t got = dut_outputs();
        outputs_t want = model_outputs();
        int wrong = count_differences(got, want);
        string line = $sformatf("%11.2f %-8s rst_n=%b en=%b | %s | %s | step %0d spent %0d",
                                $realtime, moment, rst_n, en, show(got), show(want), step, spent);

        compares++;
        section_compares[section]++;
        trace.push_back(line);
        if (trace.size() > 24) void'(trace.pop_front());
        if (wrong == 0) begin
            in_mismatch = 1'b0;
            return;
        end

        mismatches += wrong;
        section_mismatches[section] += wrong;
        if (!in_mismatch && traces_shown < 6) begin
            traces_shown++;
            $display("mismatch in %s case %0d at %.2f ns:%s", section, section_cases[section],
                     $realtime, differences(got, want));
            $display("       time moment   inputs     | dut: clk_req ready busy bias_en dac_en drv_en code1 code2 | model");
            foreach (trace[i]) $display("%s", trace[i]);
        end else if (lines_shown < 200) begin
            lines_shown++;
            $display("%s   mismatch:%s", line, differences(got, want));
        end
        in_mismatch = 1'b1;
    endfunction

    // every output at both clock edges and after every input change
    always @(posedge clk) begin
        #0.35;
        compare("posedge");
    end

    always @(negedge clk) begin
        #0.35;
        compare("negedge");
    end

    always @(en or rst_n or tune1 or tune2) begin
        #0.05;
        compare("input");
    end

    // stimulus helpers
    function automatic void begin_section(input string name);
        section = name;
        sections.push_back(name);
        section_cases[name] = 0;
        section_compares[name] = 0;
        section_mismatches[name] = 0;
    endfunction

    function automatic void new_case();
        section_cases[section]++;
    endfunction

    // inputs change on a 0.1 ns grid and only between 0.6 and 4.4 ns after either clock edge,
    // while every check runs off that grid. A change at a rising edge would race the flops
    // against the model, and a change at the instant of a check would race the check.
    task automatic clear_of_edges();
        longint picoseconds = longint'($realtime * 1000.0);
        realtime since, phase;

        if (picoseconds % 100 != 0) #(0.001 * (100 - picoseconds % 100));
        while (clock_on) begin
            since = $realtime - origin;
            if (since < -0.6) return;
            phase = since - 5.0 * $floor(since / 5.0);
            if (phase > 0.6 && phase < 4.4) return;
            #0.7;
        end
    endtask

    task automatic set_en(input bit value);
        clear_of_edges();
        en = value;
    endtask

    task automatic set_reset(input bit value);
        clear_of_edges();
        rst_n = value;
    endtask

    task automatic set_codes(input logic [4:0] value1, input logic [4:0] value2);
        clear_of_edges();
        tune1 = value1;
        tune2 = value2;
    endtask

    // with clock_kept the host keeps the clock running in sleep
    task automatic wait_asleep(input bit clock_kept = 1'b0);
        int waited = 0;
        while ((busy || clk_req || (clock_on && !clock_kept)) && waited < 2000) begin
            #1;
            waited++;
        end
        if (waited >= 2000) begin
            stalls++;
            $display("stall in %s case %0d at %.1f ns: not asleep", section, section_cases[section], $realtime);
        end
        if (clock_kept)
            #23.3;
        else
            #7.3;
    endtask

    task automatic wait_running(input int cycles);
        int waited = 0;
        while (!ready && waited < 1000) begin
            #1;
            waited++;
        end
        if (waited >= 1000) begin
            stalls++;
            $display("stall in %s case %0d at %.1f ns: RUN not reached", section, section_cases[section], $realtime);
        end
        #(10.0 * cycles + 3.1);
    endtask

    // table checks sample the model on either side of an edge
    task automatic expect_model(input realtime at, input bit value, input string name);
        outputs_t o;
        #(at - $realtime);
        o = model_outputs();
        case (name)
            "clk_req": if (o.clk_req != value) table_errors++;
            "busy":    if (o.busy != value) table_errors++;
            "bias_en": if (o.bias_en != value) table_errors++;
            "dac_en":  if (o.dac_en != value) table_errors++;
            "drv_en":  if (o.drv_en != value) table_errors++;
            "ready":   if (o.ready != value) table_errors++;
            default:   table_errors++;
        endcase
    endtask

    // a full wake and sleep from a stopped clock, with the model held to the architecture's times
    task automatic table_wake_sleep();
        realtime start, first_edge;

        set_en(1'b1);
        start = $realtime;
        expect_model(start + 0.1, 1'b1, "bias_en");
        expect_model(start + 0.2, 1'b1, "clk_req");
        expect_model(start + 39.5, 1'b0, "busy");
        expect_model(start + 40.5, 1'b1, "busy");
        expect_model(start + 69.5, 1'b0, "dac_en");
        expect_model(start + 70.5, 1'b1, "dac_en");
        expect_model(start + 119.5, 1'b0, "drv_en");
        expect_model(start + 119.6, 1'b0, "ready");
        expect_model(start + 120.5, 1'b1, "drv_en");
        expect_model(start + 120.6, 1'b1, "ready");
        #33.0;

        set_en(1'b0);
        first_edge = origin + 10.0 * $ceil(($realtime - origin) / 10.0);
        expect_model(first_edge + 19.5, 1'b1, "drv_en");
        expect_model(first_edge + 20.5, 1'b0, "drv_en");
        expect_model(first_edge + 39.5, 1'b1, "dac_en");
        expect_model(first_edge + 40.5, 1'b0, "dac_en");
        expect_model(first_edge + 59.5, 1'b1, "bias_en");
        expect_model(first_edge + 59.6, 1'b1, "busy");
        expect_model(first_edge + 59.7, 1'b1, "clk_req");
        expect_model(first_edge + 60.5, 1'b0, "bias_en");
        expect_model(first_edge + 60.6, 1'b0, "busy");
        expect_model(first_edge + 60.7, 1'b0, "clk_req");
        wait_asleep();
    endtask

    // a wake with the clock already running and clk_req low when en rises
    // the sequencer counts from the first rising edge after en, so dac_en comes 50 ns and
    // ready 100 ns after that edge, and dac_en must never come sooner than 50 ns after en
    realtime dac_rise_at = 0.0;
    realtime ready_rise_at = 0.0;
    realtime running_dac_min = 1.0e9;
    realtime running_dac_max = 0.0;
    realtime running_ready_min = 1.0e9;
    realtime running_ready_max = 0.0;

    always @(posedge dac_en) dac_rise_at = $realtime;
    always @(posedge ready) ready_rise_at = $realtime;

    task automatic table_running_wake(input realtime phase);
        realtime start, first_edge, to_dac, to_ready;

        @(posedge clk);
        #(phase);
        set_en(1'b1);
        start = $realtime;
        first_edge = origin + 10.0 * $ceil((start - origin) / 10.0);
        expect_model(first_edge + 19.5, 1'b0, "busy");
        expect_model(first_edge + 20.5, 1'b1, "busy");
        expect_model(first_edge + 49.5, 1'b0, "dac_en");
        expect_model(first_edge + 50.5, 1'b1, "dac_en");
        expect_model(first_edge + 99.5, 1'b0, "ready");
        expect_model(first_edge + 100.5, 1'b1, "ready");
        wait_running(1);

        to_dac = dac_rise_at - start;
        to_ready = ready_rise_at - start;
        if (dac_rise_at < start || to_dac < 50.0
            || dac_rise_at < first_edge + 49.99 || dac_rise_at > first_edge + 50.01) begin
            table_errors++;
            $display("running clock, case %0d: dac_en %.2f ns after en", section_cases[section], to_dac);
        end
        if (ready_rise_at < start || ready_rise_at < first_edge + 99.99 || ready_rise_at > first_edge + 100.01) begin
            table_errors++;
            $display("running clock, case %0d: ready %.2f ns after en", section_cases[section], to_ready);
        end
        if (to_dac < running_dac_min) running_dac_min = to_dac;
        if (to_dac > running_dac_max) running_dac_max = to_dac;
        if (to_ready < running_ready_min) running_ready_min = to_ready;
        if (to_ready > running_ready_max) running_ready_max = to_ready;
    endtask

    // background code changes, kept between the edges
    bit tune_noise = 1'b1;

    always @(negedge clk)
        if (tune_noise && pick(2) == 0) begin
            #(1.0 + 0.1 * pick(30));
            tune1 = 5'(pick(32));
            tune2 = 5'(pick(32));
        end

    // a lost clock or a hang ends the run without its summary
    initial begin
        #20ms;
        $fatal(1, "wake_seq_check: time limit reached at %.1f ns", $realtime);
    end

    initial begin
        realtime width, wait_time;
        int      choice;

        // power-up reset
        begin_section("power_up");
        new_case();
        #1;
        set_reset(1'b0);
        #49;
        set_reset(1'b1);
        #31.7;

        begin_section("wake_sleep");
        new_case();
        table_wake_sleep();
        for (int k = 0; k < 10; k++) begin
            new_case();
            set_en(1'b1);
            wait_running(k);
            #(0.4 + 0.9 * k);
            set_en(1'b0);
            wait_asleep();
        end

        // en rises at every phase of a clock that is already running
        begin_section("running_clock");
        keep_clock = 1'b1;
        #41.3;
        for (int k = 0; k < 47; k++) begin
            new_case();
            table_running_wake(0.1 + 0.2 * k);
            set_en(1'b0);
            wait_asleep(1'b1);
        end
        keep_clock = 1'b0;
        wait_asleep();

        // en falls after every delay from 1 to 170 ns, through every step of the rise
        begin_section("rise_reversal");
        for (int k = 0; k < 170; k++) begin
            new_case();
            set_en(1'b1);
            #(1.0 + k + 0.35);
            set_en(1'b0);
            wait_asleep();
        end

        // en returns at every point of the fall that follows a reversed rise
        begin_section("fall_after_rise");
        for (int high = 38; high <= 124; high += 2) begin
            for (int low = 1; low <= 49; low += 3) begin
                new_case();
                set_en(1'b1);
                #(high + 0.45);
                set_en(1'b0);
                #(low + 0.15);
                set_en(1'b1);
                wait_running(2);
                set_en(1'b0);
                wait_asleep();
            end
        end

        // en returns after every delay from 1 to 70 ns of a fall from RUN
        begin_section("fall_reversal");
        set_en(1'b1);
        wait_running(3);
        for (int k = 0; k < 140; k++) begin
            new_case();
            set_en(1'b0);
            #(1.0 + 0.5 * k + 0.05);
            set_en(1'b1);
            wait_running(1 + k % 3);
        end
        set_en(1'b0);
        wait_asleep();

        // en pulses shorter than a clock period, from sleep and around the edges of a running clock
        begin_section("short_pulse");
        for (int k = 0; k < 19; k++) begin
            new_case();
            set_en(1'b1);
            #(0.5 + 0.5 * k);
            set_en(1'b0);
            wait_asleep();
        end
        set_en(1'b1);
        wait_running(2);
        for (int k = 0; k < 40; k++) begin
            new_case();
            #(0.2 + 0.3 * k);
            set_en(1'b0);
            #(0.5 + 0.23 * k);
            set_en(1'b1);
            wait_running(4);
        end
        for (int k = 0; k < 40; k++) begin
            new_case();
            set_en(1'b0);
            #(21.0 + 0.7 * k);
            set_en(1'b1);
            #(0.5 + 0.23 * k);
            set_en(1'b0);
            wait_asleep();
            set_en(1'b1);
            wait_running(1);
        end
        set_en(1'b0);
        wait_asleep();

        // en pulses that end inside the synchroniser, each followed by a full wake
        begin_section("sync_pulse");
        for (int k = 0; k < 40; k++) begin
            new_case();
            set_en(1'b1);
            #(10.2 + 0.75 * k);
            set_en(1'b0);
            wait_asleep();
            set_en(1'b1);
            wait_running(1);
            set_en(1'b0);
            wait_asleep();
        end

        // reset asserted through the rise, in RUN and through the fall
        begin_section("reset_in_state");
        for (int k = 0; k < 120; k++) begin
            new_case();
            set_en(1'b1);
            #(0.5 + 1.3 * k);
            set_reset(1'b0);
            width = k % 4 == 0 ? 0.6 : k % 4 == 1 ? 3.2 : k % 4 == 2 ? 12.4 : 41.0;
            #(width);
            if (k % 2 == 1) set_en(1'b0);
            #1.1;
            set_reset(1'b1);
            #(30.0 + 0.1 * k);
            set_en(1'b0);
            wait_asleep();
        end
        for (int k = 0; k < 80; k++) begin
            new_case();
            set_en(1'b1);
            wait_running(1);
            set_en(1'b0);
            #(0.5 + 0.9 * k);
            set_reset(1'b0);
            #(k % 3 == 0 ? 0.6 : 7.5);
            if (k % 2 == 0) set_en(1'b1);
            #1.3;
            set_reset(1'b1);
            #(40.0 + 0.1 * k);
            set_en(1'b0);
            wait_asleep();
        end
        for (int k = 0; k < 8; k++) begin
            new_case();
            set_reset(1'b0);
            #(3.0 + k);
            set_reset(1'b1);
            #(5.0 + k);
        end

        // codes walked through every value, every bit and random words while in RUN
        begin_section("tune_run");
        tune_noise = 1'b0;
        set_en(1'b1);
        wait_running(1);
        for (int k = 0; k < 512; k++) begin
            new_case();
            @(posedge clk);
            #(0.6 + 0.1 * pick(88));
            if (k < 32)
                set_codes(5'(k), 5'(31 - k));
            else if (k < 64)
                set_codes(5'b1 << (k % 5), ~(5'b1 << (k % 5)));
            else if (k % 7 != 0)
                set_codes(5'(pick(32)), 5'(pick(32)));
        end
        set_en(1'b0);
        wait_asleep();
        set_codes(5'd21, 5'd10);
        #13.0;
        tune_noise = 1'b1;

        // random en, reset and code events
        begin_section("random");
        for (int k = 0; k < 4000; k++) begin
            new_case();
            choice = int'(pick(100));
            if (choice < 4) begin
                set_reset(1'b0);
                #(0.3 + 0.1 * pick(400));
                if (pick(2) == 0) set_en(!en);
                set_reset(1'b1);
            end else if (choice < 10) begin
                set_codes(5'(pick(32)), 5'(pick(32)));
            end else begin
                set_en(!en);
            end
            choice = int'(pick(10));
            wait_time = choice < 4 ? 0.2 + 0.1 * pick(120)
                      : choice < 8 ? 12.0 + 0.1 * pick(680)
                      : 80.0 + 0.1 * pick(2200);
            #(wait_time);
        end
        set_en(1'b0);
        wait_asleep();

        finish_run();
    end

    function automatic int coverage_holes();
        int holes = 0;

        if (wake_hits == 0) begin
            holes++;
            $display("coverage hole: no wake from OFF");
        end
        if (reversal_hits[RUN][0][0] == 0) begin
            holes++;
            $display("coverage hole: no fall from RUN");
        end
        if (reset_hits[RUN][0][1] == 0) begin
            holes++;
            $display("coverage hole: no reset in RUN");
        end
        for (int at = BIAS; at <= TUNE; at++) begin
            for (int n = 0; n < rise_dwell(at); n++) begin
                if (reversal_hits[at][n][0] == 0) begin
                    holes++;
                    $display("coverage hole: no fall in step %0d after %0d cycles of the rise", at, n);
                end
                if (reset_hits[at][n][1] == 0) begin
                    holes++;
                    $display("coverage hole: no reset in step %0d after %0d cycles of the rise", at, n);
                end
            end
            for (int n = 0; n < fall_dwell(at); n++) begin
                if (reversal_hits[at][n][1] == 0) begin
                    holes++;
                    $display("coverage hole: no rise in step %0d after %0d cycles of the fall", at, n);
                end
                if (reset_hits[at][n][0] == 0) begin
                    holes++;
                    $display("coverage hole: no reset in step %0d after %0d cycles of the fall", at, n);
                end
            end
        end
        for (int s = 0; s < 2; s++)
            if (reset_off_hits[s] == 0) begin
                holes++;
                $display("coverage hole: no reset in OFF with the synchroniser %s", s != 0 ? "busy" : "clear");
            end
        if (held_hits == 0) begin
            holes++;
            $display("coverage hole: no code change held through TUNE");
        end
        if (running_dac_max == 0.0) begin
            holes++;
            $display("coverage hole: no wake with the clock running");
        end
        for (int v = 0; v < 32; v++)
            if (code1_hits[v] == 0 || code2_hits[v] == 0) begin
                holes++;
                $display("coverage hole: code %0d not registered in RUN", v);
            end
        return holes;
    endfunction

    task automatic finish_run();
        string names [4] = '{"OFF", "BIAS", "TUNE", "RUN"};
        int holes = coverage_holes();
        int failures = mismatches + holes + table_errors + stalls;

        $display("");
        $display("section            cases   compares  mismatches");
        foreach (sections[i])
            $display("%-16s %7d %10d %11d", sections[i], section_cases[sections[i]],
                     section_compares[sections[i]], section_mismatches[sections[i]]);
        $display("");
        $display("step  cycles  en reversed to  reversals  resets");
        for (int at = BIAS; at <= TUNE; at++) begin
            for (int n = 0; n < rise_dwell(at); n++)
                $display("%-5s %6d  %-14s %10d %7d", names[at], n, "low", reversal_hits[at][n][0], reset_hits[at][n][1]);
            for (int n = 0; n < fall_dwell(at); n++)
                $display("%-5s %6d  %-14s %10d %7d", names[at], n, "high", reversal_hits[at][n][1], reset_hits[at][n][0]);
        end
        $display("%-5s %6s  %-14s %10d %7d", "RUN", "-", "low", reversal_hits[RUN][0][0], reset_hits[RUN][0][1]);
        $display("%-5s %6s  %-14s %10d %7d", "OFF", "-", "high", wake_hits, reset_off_hits[0] + reset_off_hits[1]);
        $display("resets in OFF with the synchroniser busy: %0d", reset_off_hits[1]);
        $display("code changes held through TUNE: %0d", held_hits);
        $display("running clock: en to dac_en %.1f to %.1f ns, en to ready %.1f to %.1f ns",
                 running_dac_min, running_dac_max, running_ready_min, running_ready_max);
        $display("");
        $display("wake_seq_check: running_dac_min_ns = %.1f", running_dac_min);
        $display("wake_seq_check: compares = %0d", compares);
        $display("wake_seq_check: mismatches = %0d", mismatches);
        $display("wake_seq_check: coverage_holes = %0d", holes);
        $display("wake_seq_check: table_errors = %0d", table_errors);
        $display("wake_seq_check: stalls = %0d", stalls);
        $display("wake_seq_check: failures = %0d", failures);
        $display("wake_seq_check: end of run at %.1f ns", $realtime);
        $finish;
    endtask

endmodule
