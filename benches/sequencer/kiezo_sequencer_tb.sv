// Sequencer testbench

`timescale 1ns/1ps

module kiezo_sequencer_tb;

    localparam real HALF_PERIOD = 250.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b1;
    logic [1:0] refresh = 2'b00;

    wire s1, s2, s3, blank, ready, comp_rst;

    int failures = 0;
    int unknown_outputs = 0;
    int reported = 0;
    bit reset_seen = 1'b0;
    longint tick = 0;

    kiezo_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .refresh  (refresh),
        .s1       (s1),
        .s2       (s2),
        .s3       (s3),
        .blank    (blank),
        .ready    (ready),
        .comp_rst (comp_rst)
    );

    // Generate the 2 MHz clock
    always begin
        #(HALF_PERIOD);
        if (clock_on) clk = ~clk;
    end

    always @(posedge clk) tick++;

    function automatic int cycles(input logic [1:0] setting);
        case (setting)
            2'b00:   return 128;
            2'b01:   return 64;
            2'b10:   return 256;
            default: return 512;
        endcase
    endfunction

    function automatic int longest(input logic [1:0] a, input logic [1:0] b);
        return (cycles(a) > cycles(b)) ? cycles(a) : cycles(b);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (reported < 40) begin
            $display("FAIL at %0t ns (edge %0d): %s", $time, tick, what);
            reported++;
        end
    endtask

    // Reference model
    // It follows the phase table directly: a 40-cycle first sample after
    // the synchronised release, then the period from cycle 12 on.
    logic [1:0] model_release;
    logic [1:0] model_meta, model_sync;
    int  model_hold;
    int  model_cycle;
    int  model_length;
    bit  model_running;
    bit  model_first;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_release <= 2'b00;
            model_hold    <= 0;
            model_cycle   <= 0;
            model_length  <= 512;
            model_running <= 1'b0;
            model_first   <= 1'b1;
        end else begin
            model_release <= {model_release[0], 1'b1};
            if (model_release[1] && !model_running) begin
                model_hold <= model_hold + 1;
                if (model_hold + 1 == 28) model_length <= cycles(model_sync);
                if (model_hold + 1 == 40) begin
                    model_running <= 1'b1;
                    model_cycle   <= 12;
                end
            end else if (model_running) begin
                if (model_cycle + 1 >= model_length) begin
                    model_cycle  <= 0;
                    model_length <= cycles(model_sync);
                    model_first  <= 1'b0;
                end else begin
                    model_cycle <= model_cycle + 1;
                end
            end
        end

    always @(posedge clk) begin
        model_meta <= refresh;
        model_sync <= model_meta;
    end

    function automatic logic [5:0] expected();
        logic e_s1, e_s2, e_s3, e_ready, e_comp_rst;
        if (!model_running) begin
            e_s1 = 1'b1; e_s2 = 1'b0; e_s3 = 1'b0; e_ready = 1'b0; e_comp_rst = 1'b1;
        end else begin
            e_s1       = (model_cycle >= 2) && (model_cycle < 12);
            e_s2       = !((model_cycle >= 1) && (model_cycle < 13));
            e_s3       = model_cycle >= 15;
            e_ready    = !model_first || (model_cycle >= 19);
            e_comp_rst = model_first && (model_cycle < 15);
        end
        return {e_s1, e_s2, e_s3, ~e_s3, e_ready, e_comp_rst};
    endfunction

    wire [5:0] outputs = {s1, s2, s3, blank, ready, comp_rst};

    // Compare with the model in mid-cycle
    always @(negedge clk)
        if (reset_seen) begin
            if (^outputs === 1'bx) begin
                unknown_outputs++;
                fail($sformatf("unknown output %b", outputs));
            end else if (outputs !== expected()) begin
                fail($sformatf("outputs %b, model %b (cycle %0d, running %0d)",
                               outputs, expected(), model_cycle, model_running));
            end
        end

    // Watch for unknown outputs between samples
    always @(outputs)
        if (reset_seen && (^outputs === 1'bx)) begin
            unknown_outputs++;
            fail($sformatf("unknown output %b after a change", outputs));
        end

    task automatic check_reset_state(input string where);
        if (^outputs === 1'bx) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output %b in reset", where, outputs));
        end else if (outputs !== 6'b100101) begin
            fail($sformatf("%s: reset state %b, expected 100101", where, outputs));
        end
    endtask

    // Wait for an output edge seen in mid-cycle
    task automatic wait_fall_s3(output longint at);
        logic last;
        last = s3;
        for (int guard = 0; guard < 1200; guard++) begin
            @(negedge clk);
            if (last && !s3) begin
                at = tick;
                return;
            end
            last = s3;
        end
        fail("S3 never opened");
        at = tick;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        check_reset_state("asynchronous assert");
    endtask

    // Release reset and follow the first refresh
    task automatic release_and_start();
        longint released, s1_open, s3_close, ready_rise, comp_rst_fall;
        logic last_s1, last_s3, last_ready, last_comp_rst;
        int   guard;

        @(negedge clk);
        #100;
        rst_n = 1'b1;
        released = tick;
        s1_open = 0; s3_close = 0; ready_rise = 0; comp_rst_fall = 0;
        last_s1 = s1; last_s3 = s3; last_ready = ready; last_comp_rst = comp_rst;

        for (guard = 0; guard < 200 && ready_rise == 0; guard++) begin
            @(negedge clk);
            if (s1_open == 0 && last_s1 && !s1)            s1_open = tick;
            if (s3_close == 0 && !last_s3 && s3)           s3_close = tick;
            if (ready_rise == 0 && !last_ready && ready)   ready_rise = tick;
            if (comp_rst_fall == 0 && last_comp_rst && !comp_rst) comp_rst_fall = tick;
            if (s1_open == 0 && !s1) fail("S1 opened before the first sample ended");
            last_s1 = s1; last_s3 = s3; last_ready = ready; last_comp_rst = comp_rst;
        end

        $display("  first sample %0d cycles after the synchronised release, READY at cycle %0d, %0d cycles after S3 closed, COMP_RST fell at cycle %0d",
                 s1_open - released - 2, ready_rise - s1_open + 12,
                 ready_rise - s3_close, comp_rst_fall - s1_open + 12);
        if (s1_open - released != 42)
            fail($sformatf("S1 opened %0d edges after release, expected 42", s1_open - released));
        if (ready_rise - s1_open != 7)
            fail("READY did not rise at cycle 19 of the first refresh");
        if (ready_rise - s3_close < 4)
            fail("READY rose less than four cycles after S3 first closed");
        if (comp_rst_fall == 0 || comp_rst_fall > ready_rise)
            fail("COMP_RST was still high when READY rose");
    endtask

    // Measure one period from cycle 0 and the edges within it
    task automatic measure_period(input logic [1:0] setting);
        longint start, next;
        longint edges [6];
        logic [5:0] last;
        int ready_changes;
        int guard;

        wait_fall_s3(start);
        foreach (edges[i]) edges[i] = -1;
        last = outputs;
        ready_changes = 0;
        next = 0;
        for (guard = 0; guard < 600 && next == 0; guard++) begin
            @(negedge clk);
            if (edges[0] < 0 &&  last[4] && !s2)    edges[0] = tick - start;
            if (edges[1] < 0 && !last[5] &&  s1)    edges[1] = tick - start;
            if (edges[2] < 0 &&  last[5] && !s1)    edges[2] = tick - start;
            if (edges[3] < 0 && !last[4] &&  s2)    edges[3] = tick - start;
            if (edges[4] < 0 && !last[3] &&  s3)    edges[4] = tick - start;
            if (edges[5] < 0 &&  last[2] && !blank) edges[5] = tick - start;
            if (last[1] != ready) ready_changes++;
            if (last[3] && !s3) next = tick;
            last = outputs;
        end

        $display("  refresh %b: period %0d cycles, S2 falls %0d, S1 closes %0d, opens %0d, S2 rises %0d, S3 closes %0d, BLANK falls %0d",
                 setting, next - start, edges[0], edges[1], edges[2], edges[3], edges[4], edges[5]);
        if (next - start != cycles(setting))
            fail($sformatf("period %0d cycles at refresh %b", next - start, setting));
        if (edges[0] != 1 || edges[1] != 2 || edges[2] != 12 ||
            edges[3] != 13 || edges[4] != 15 || edges[5] != 15)
            fail($sformatf("phase table wrong at refresh %b", setting));
        if (ready_changes != 0 || ready !== 1'b1)
            fail("READY moved after the first refresh");
    endtask

    // Change REFRESH at a given count and measure the following periods
    task automatic change_at(input logic [1:0] from, input logic [1:0] to, input int at_count);
        longint t0, t1, t2, t3;
        int     first_len, second_len, third_len, limit;
        bit     late;

        @(negedge clk);
        refresh = from;
        repeat (3) wait_fall_s3(t0);
        while (tick < t0 + at_count) @(negedge clk);
        refresh = to;

        wait_fall_s3(t1);
        wait_fall_s3(t2);
        wait_fall_s3(t3);
        first_len  = t1 - t0;
        second_len = t2 - t1;
        third_len  = t3 - t2;
        limit = longest(from, to);
        late  = at_count > cycles(from) - 3;

        $display("  %b to %b at count %0d: periods %0d, %0d, %0d", from, to, at_count,
                 first_len, second_len, third_len);
        if (first_len > limit || second_len > limit || third_len > limit)
            fail($sformatf("hold longer than %0d cycles after %b to %b at %0d", limit, from, to, at_count));
        if (first_len != cycles(from))
            fail($sformatf("period of the change %0d, expected %0d", first_len, cycles(from)));
        if (!late && second_len != cycles(to))
            fail($sformatf("next period %0d, expected %0d", second_len, cycles(to)));
        if (late && (second_len != cycles(from) || third_len != cycles(to)))
            fail("late change not taken one period later");
    endtask

    localparam logic [23:0] PAIRS = {2'b11, 2'b01,  2'b01, 2'b11,  2'b00, 2'b10,
                                     2'b10, 2'b00,  2'b11, 2'b00,  2'b01, 2'b10};

    initial begin
        int counts [7];

        $display("kiezo_sequencer testbench");

        // Check the power-on reset
        $display("reset at power-on");
        #10;
        assert_reset();
        repeat (5) @(negedge clk);
        check_reset_state("held in reset");

        // Check the start-up sequence
        $display("start-up from reset");
        release_and_start();

        // Check the phase table at every setting
        $display("phase table");
        foreach (counts[i]) counts[i] = 0;
        for (int setting = 0; setting < 4; setting++) begin
            @(negedge clk);
            refresh = setting[1:0];
            repeat (2) wait_fall_s3(counts[0]);
            measure_period(setting[1:0]);
        end

        // Change REFRESH within a period
        $display("refresh changes");
        for (int pair = 0; pair < 6; pair++) begin
            logic [1:0] from, to;
            int length;
            from = PAIRS[23 - 4 * pair -: 2];
            to   = PAIRS[21 - 4 * pair -: 2];
            length = cycles(from);
            counts = '{5, 14, 40, 100, length - 3, length - 2, length - 1};
            foreach (counts[i])
                if (counts[i] < length) change_at(from, to, counts[i]);
        end

        // Assert reset during sampling and during comparison
        $display("reset in operation");
        @(negedge clk);
        refresh = 2'b01;
        repeat (2) wait_fall_s3(counts[0]);
        repeat (5) @(posedge clk);
        #100;
        assert_reset();
        repeat (3) @(negedge clk);
        check_reset_state("held in reset");
        release_and_start();
        repeat (2) wait_fall_s3(counts[0]);
        repeat (30) @(posedge clk);
        #200;
        assert_reset();
        release_and_start();
        measure_period(2'b01);

        // Assert reset with the clock stopped
        $display("reset with the clock stopped");
        @(negedge clk);
        clock_on = 1'b0;
        #1000;
        assert_reset();
        #1000;
        check_reset_state("clock stopped");
        clock_on = 1'b1;
        release_and_start();
        measure_period(2'b01);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
