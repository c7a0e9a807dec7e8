// kiezo analog real-number model

`timescale 1ns/1ps

module kiezo_model (
    input  real  sns,
    input  real  ref_level,
    input  logic s1,
    input  logic s2,
    input  logic s3,
    input  logic ready,
    input  logic comp_rst,
    output logic trip,
    output logic comp,
    output real  out_diff,
    output real  hold_diff,
    output real  residual
);

    // Block parameters
    // The defaults are round figures for the sequencer's testbench. The
    // model bench replaces every one from its block runs, through a file
    // named by +kiezo_params=FILE.
    real a1_gain       = 5000.0;    // A1 DC gain, comparison load, clamp on
    real a1_gain_sample = 5000.0;   // A1 DC gain while it samples, clamp off
    real a1_tau        = 20.0e-6;   // A1 single pole, a1_gain / (2 pi unity)
    real out_low       = -0.6;      // A1 differential output limits
    real out_high      = 0.6;
    real loop_tau      = 0.6e-6;    // offset loop, closed, while S1 samples
    real gm_ratio      = 0.018;     // gm2/gm1
    real vos1          = 0.0;       // A1 input offset, A2 at zero hold difference
    real injection     = 0.0;       // hold difference step as S1 opens, at zero hold
    real injection_gain = 0.0;      // further step per volt of hold difference
    real droop_rate    = 0.0;       // hold difference drift while held, at zero hold, V/s
    real droop_slope   = 0.0;       // further drift per volt of hold difference, 1/s
    real comp_up       = 10.0e-3;   // comparator thresholds at its input
    real comp_down     = -10.0e-3;
    real comp_delay    = 30.0e-9;   // comparator decision to COMP
    real noise_sample  = 0.0;       // stored offset noise, input-referred rms
    real noise_compare = 0.0;       // A1 noise within its pole, input-referred rms
    real step          = 20.0e-9;   // integration step
    integer noise_seed = 1;

    task automatic read_parameters(input string path);
        integer file, count;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kiezo_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                if (name == "a1_gain") a1_gain = value;
                else if (name == "a1_gain_sample") a1_gain_sample = value;
                else if (name == "a1_tau") a1_tau = value;
                else if (name == "out_low") out_low = value;
                else if (name == "out_high") out_high = value;
                else if (name == "loop_tau") loop_tau = value;
                else if (name == "gm_ratio") gm_ratio = value;
                else if (name == "vos1") vos1 = value;
                else if (name == "injection") injection = value;
                else if (name == "injection_gain") injection_gain = value;
                else if (name == "droop_rate") droop_rate = value;
                else if (name == "droop_slope") droop_slope = value;
                else if (name == "comp_up") comp_up = value;
                else if (name == "comp_down") comp_down = value;
                else if (name == "comp_delay") comp_delay = value;
                else if (name == "noise_sample") noise_sample = value;
                else if (name == "noise_compare") noise_compare = value;
                else if (name == "step") step = value;
                else if (name == "noise_seed") noise_seed = $rtoi(value);
                else $fatal(1, "kiezo_model: unknown parameter %s in %s", name, path);
            end else if (count > 0) begin
                $fatal(1, "kiezo_model: unreadable line in %s", path);
            end
        end
        $fclose(file);
    endtask

    // Gaussian draw from the fixed seed
    integer seed;

    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // State
    real    out_state = 0.0;    // A1 output node, noiseless
    real    hold = 0.0;         // hold capacitor difference
    real    noise = 0.0;        // A1 input noise through its own pole
    real    comp_in = 0.0;      // comparator input, on cc while S3 is open
    real    a1_decay, loop_decay, noise_decay;
    logic   decision = 1'b0;
    logic   s1_last = 1'b1;
    string  path;

    initial begin
        if ($value$plusargs("kiezo_params=%s", path)) read_parameters(path);
        if (a1_gain <= 0.0 || a1_gain_sample <= 0.0 || a1_tau <= 0.0 || loop_tau <= 0.0 || gm_ratio <= 0.0 || step <= 0.0)
            $fatal(1, "kiezo_model: gain, poles, gm ratio and step must be positive");
        if (!(out_low < 0.0 && out_high > 0.0 && comp_down < comp_up))
            $fatal(1, "kiezo_model: output limits or comparator thresholds out of order");
        seed        = noise_seed;
        a1_decay    = $exp(-step / a1_tau);
        loop_decay  = $exp(-step / loop_tau);
        noise_decay = $exp(-step / a1_tau);
        noise       = noise_compare * gauss();
        forever begin
            #(step * 1.0e9);
            advance();
        end
    end

    function automatic real clip(input real value);
        return (value < out_low) ? out_low : (value > out_high) ? out_high : value;
    endfunction

    // Integrate one step
    // While S1 samples, A1 drives the hold capacitors with its clamp off
    // and the loop settles to As vos1 / (1 + As gm2/gm1), As being A1's
    // gain in that state. Once S1 opens, A1 runs open loop into
    // the comparator with its own pole, and the hold difference only takes
    // the injection step and drifts. Both follow the hold difference, because
    // the open T-switch parks its middle node on VCMO. Each update of A1 is
    // the exact step response of one pole, so it is stable for any step. The
    // drift is a plain Euler step, since its time constant is milliseconds.
    task automatic advance();
        real input_diff, target;
        input_diff = (s2 ? sns : ref_level) - ref_level;
        if (s1 && !s1_last)
            out_state = hold;
        if (!s1 && s1_last)
            hold = hold + injection + injection_gain * hold + noise_sample / gm_ratio * gauss();
        s1_last = s1;

        if (s1) begin
            target = a1_gain_sample * (input_diff + vos1) / (1.0 + a1_gain_sample * gm_ratio);
            out_state = clip(target + (out_state - target) * loop_decay);
            hold = out_state;
        end else begin
            hold = hold + (droop_rate + droop_slope * hold) * step;
            target = a1_gain * (input_diff + vos1 - gm_ratio * hold);
            out_state = clip(target + (out_state - target) * a1_decay);
        end
        if (noise_compare > 0.0)
            noise = noise * noise_decay + noise_compare * $sqrt(1.0 - noise_decay * noise_decay) * gauss();

        if (s3)
            comp_in = clip(out_state + a1_gain * noise);
        if (comp_rst)
            decision = 1'b0;
        else if (!decision && comp_in > comp_up)
            decision = 1'b1;
        else if (decision && comp_in < comp_down)
            decision = 1'b0;

        out_diff  = out_state;
        hold_diff = hold;
        residual  = vos1 - gm_ratio * hold;
    endtask

    // Delay the decision to COMP and gate TRIP with READY
    initial comp = 1'b0;

    always @(decision) comp <= #(comp_delay * 1.0e9) decision;

    assign trip = comp & ready;

endmodule
