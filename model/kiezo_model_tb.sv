// kiezo model testbench

`timescale 1ns/1ps

module kiezo_model_tb;

    localparam real THRESHOLD = 25.0e-3;
    localparam real REFRESH   = 64.0e-6;
    localparam real SAMPLE    = 20.0e-9;
    localparam real LOOKBACK  = 0.4e-6;     // as the trip deck reads
    localparam int  HISTORY   = 4096;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire  s1, s2, s3, blank, ready, comp_rst, trip, comp;
    real  sns = 20.0e-3;
    real  out_diff, hold_diff, residual;
    real  sample = SAMPLE;

    kiezo_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .refresh(2'b00),
        .s1(s1), .s2(s2), .s3(s3), .blank(blank), .ready(ready), .comp_rst(comp_rst)
    );

    kiezo_model analog (
        .sns(sns), .ref_level(THRESHOLD), .s1(s1), .s2(s2), .s3(s3), .ready(ready),
        .comp_rst(comp_rst), .trip(trip), .comp(comp),
        .out_diff(out_diff), .hold_diff(hold_diff), .residual(residual)
    );

    // 2 MHz clock and reset release at 2.1 us, as in the trip deck
    always #250 clk = ~clk;
    initial #2100 rst_n = 1'b1;

    function automatic real ramp(input real t, input real t0, input real v0, input real t1, input real v1);
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    endfunction

    // Two-ramp trip, the trip deck's stimulus
    // SNS rises at about 100 and 200 uV/us through the threshold near the
    // end of the first two refreshes. TRIP edges are read 0.4 us early,
    // with the slope of A1's output there, as the trip deck reads them.
    // The edges fall on the sample grid, so the sample must be a few
    // nanoseconds at most: each step of it moves SNS on the ramp, and the
    // zero-slope extrapolation magnifies that.
    task automatic two_ramps(input string path);
        real    history_sense[0:HISTORY - 1], history_out[0:HISTORY - 1];
        real    t, sense, slope, first_end;
        real    point_sense[0:1], point_slope[0:1], point_time[0:1];
        integer found = 0, file, index, lookback, newest, back;
        logic   trip_last = 1'b0;
        first_end = -1.0;
        lookback = $rtoi(LOOKBACK / sample + 0.5);
        if (lookback < 2 || lookback >= HISTORY)
            $fatal(1, "model: a sample of %g s gives a lookback of %0d samples", sample, lookback);
        for (index = 0; index < HISTORY; index++) begin
            history_sense[index] = 0.0;
            history_out[index] = 0.0;
        end
        newest = 0;
        while ($realtime < 144.5e3) begin
            #(sample * 1.0e9);
            t = $realtime * 1.0e-9;
            if (t < 49.0e-6)       sns = ramp(t, 0.0, 20.0e-3, 49.0e-6, 23.0e-3);
            else if (t < 82.0e-6)  sns = ramp(t, 49.0e-6, 23.0e-3, 82.0e-6, 26.3e-3);
            else if (t < 82.5e-6)  sns = ramp(t, 82.0e-6, 26.3e-3, 82.5e-6, 20.0e-3);
            else if (t < 123.0e-6) sns = 20.0e-3;
            else if (t < 123.01e-6) sns = ramp(t, 123.0e-6, 20.0e-3, 123.01e-6, 23.0e-3);
            else                   sns = ramp(t, 123.01e-6, 23.0e-3, 144.5e-6, 27.3e-3);
            newest = (newest + 1) % HISTORY;
            history_sense[newest] = sns;
            history_out[newest] = out_diff;
            if (first_end < 0.0 && blank && t > 60.0e-6)
                first_end = t;
            if (trip && !trip_last && found < 2 && t > ((found == 0) ? 55.0e-6 : 127.0e-6)) begin
                back = (newest - lookback + HISTORY) % HISTORY;
                point_sense[found] = history_sense[back];
                point_slope[found] = (history_out[(back + 1) % HISTORY] - history_out[back]) / sample;
                point_time[found] = t;
                found++;
            end
            trip_last = trip;
        end
        if (found != 2 || first_end < 0.0)
            $fatal(1, "model: %0d trip edges and refresh end %g s in the two-ramp run", found, first_end);

        // hand the edges to the trip measurement
        file = $fopen(path, "w");
        $fdisplay(file, "threshold %.9e", THRESHOLD);
        $fdisplay(file, "refresh %.9e", REFRESH);
        $fdisplay(file, "point %.9e %.9e %.9e %.9e 23e-3 26.3e-3", point_sense[0], point_slope[0],
                  point_time[0], first_end);
        $fdisplay(file, "point %.9e %.9e %.9e %.9e 23e-3 27.3e-3", point_sense[1], point_slope[1],
                  point_time[1], first_end + REFRESH);
        $fclose(file);
        $display("model: two-ramp trips at %.3f and %.3f us", point_time[0] * 1.0e6, point_time[1] * 1.0e6);
    endtask

    // Many refreshes
    // Each period SNS starts below the threshold as the comparator is
    // reconnected, may step closer to it, and ramps up through it. With
    // +anywhere the decision may fall outside the last quarter, for runs
    // that only count TRIP edges. The first comparator decision
    // of the period is read as the input that holds A1's noiseless output
    // where it stands, out_diff / a1_gain - residual, which is the static
    // trip point for a single pole (the zero-slope reading of the trip
    // deck). The noise of that instant is in the decision itself.
    task automatic refreshes(input string path, input integer count, input real low_level, input real step_time,
                             input real start_level, input real ramp_delay, input real rate,
                             input bit last_quarter);
        real    t, period_start, error, decided_at;
        integer file, period, edges, decided, late;
        logic   trip_last, blank_last, decision_last;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model: cannot write %s", path);
        $fdisplay(file, "# period error_v edges decision_s");
        period = -1;
        late = 0;
        blank_last = 1'b0;
        trip_last = 1'b0;
        decision_last = 1'b0;
        period_start = 0.0;
        edges = 0;
        decided = 0;
        error = 0.0;
        decided_at = 0.0;
        while (period < count) begin
            #(sample * 1.0e9);
            t = $realtime * 1.0e-9;

            // close each period at the rise of BLANK
            if (blank && !blank_last && ready) begin
                if (period >= 0) begin
                    if (!decided && last_quarter) late++;
                    $fdisplay(file, "%0d %.9e %0d %.9e", period, error, edges, decided_at);
                end
                period++;
                period_start = t;
                edges = 0;
                decided = 0;
            end
            blank_last = blank;

            if (t - period_start < step_time) sns = THRESHOLD + low_level;
            else if (t - period_start < ramp_delay) sns = THRESHOLD + start_level;
            else sns = THRESHOLD + start_level + rate * (t - period_start - ramp_delay);

            if (period >= 0 && analog.decision && !decision_last && !decided) begin
                decided = 1;
                error = out_diff / analog.a1_gain - residual;
                decided_at = t - period_start;
                if (last_quarter && decided_at < 0.75 * REFRESH) late++;
            end
            decision_last = analog.decision;
            if (period >= 0 && trip && !trip_last) edges++;
            trip_last = trip;
        end
        $fclose(file);
        $display("model: %0d refreshes, %0d decisions outside the last quarter", count, late);
        if (late != 0) $fatal(1, "model: %0d decisions outside the last quarter of their refresh", late);
    endtask

    string  mode, path;
    integer count;
    real    start_level, ramp_delay, rate, low_level, step_time;
    bit     last_quarter;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model: no +mode");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model: no +out");
        if (!$value$plusargs("sample=%f", sample)) sample = SAMPLE;
        if (mode == "trip") begin
            two_ramps(path);
        end else if (mode == "refresh") begin
                if (!$value$plusargs("refreshes=%d", count)) $fatal(1, "model: no +refreshes");
                if (!$value$plusargs("start_level=%f", start_level)) start_level = -100.0e-6;
                if (!$value$plusargs("ramp_delay=%f", ramp_delay)) ramp_delay = 30.0e-6;
                if (!$value$plusargs("rate=%f", rate)) rate = 20.0;
                if (!$value$plusargs("low_level=%f", low_level)) low_level = start_level;
                if (!$value$plusargs("step_time=%f", step_time)) step_time = 0.0;
                last_quarter = !$test$plusargs("anywhere");
                refreshes(path, count, low_level, step_time, start_level, ramp_delay, rate, last_quarter);
        end else begin
            $fatal(1, "model: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
