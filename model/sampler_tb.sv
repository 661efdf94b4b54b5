// Both samplers alone on a sine, held values at the first and last decision of each frame
`timescale 1ps / 1ps

module sampler_tb;

    logic sample = 1'b0;
    logic cm_short = 1'b0;
    real  level = 0.0;
    real  held_p, held_n;

    sampler #(.SIGN(1.0)) sampler_p (.sample, .cm_short, .level, .held(held_p));
    sampler #(.SIGN(-1.0)) sampler_n (.sample, .cm_short, .level, .held(held_n));

    string params_name, held_name;
    int    params_file, held_file;
    real   vcm, clock_period_ns, frame_period_ns, step_ns, feedthrough;
    real   amplitude, frequency, phase;
    int    frames = 0;
    bit    seen_tau = 0, seen_instant = 0, seen_pedestal = 0, seen_feedthrough = 0, seen_sine = 0;

    function automatic string token();
        string text;
        if ($fscanf(params_file, "%s", text) != 1)
            $fatal(1, "%s: file ends early", params_name);
        return text;
    endfunction

    function automatic real number(string what);
        real value;
        if ($fscanf(params_file, "%f", value) != 1)
            $fatal(1, "%s: no number for %s", params_name, what);
        return value;
    endfunction

    task automatic read_parameters();
        string key;
        real   at, value;

        params_file = $fopen(params_name, "r");
        if (params_file == 0)
            $fatal(1, "cannot open %s", params_name);
        do begin
            key = token();
            if (key == "vcm")
                vcm = number(key);
            else if (key == "clock_period_ns")
                clock_period_ns = number(key);
            else if (key == "frame_period_ns")
                frame_period_ns = number(key);
            else if (key == "sampler_step_ns")
                step_ns = number(key);
            else if (key == "sampler_tau") begin
                at = number(key);
                value = number(key);
                sampler_p.add_tau(at, value);
                sampler_n.add_tau(at, value);
                seen_tau = 1;
            end else if (key == "sampler_instant") begin
                at = number(key);
                value = number(key);
                sampler_p.add_instant(at, value);
                sampler_n.add_instant(at, value);
                seen_instant = 1;
            end else if (key == "sampler_pedestal") begin
                at = number(key);
                value = number(key);
                sampler_p.add_pedestal(at, value);
                sampler_n.add_pedestal(at, value);
                seen_pedestal = 1;
            end else if (key == "sampler_feedthrough") begin
                feedthrough = number(key);
                seen_feedthrough = 1;
            end else if (key == "sine") begin
                amplitude = number("amplitude");
                frequency = number("frequency");
                phase = number("phase");
                seen_sine = 1;
            end else if (key == "frames")
                frames = $rtoi(number(key));
            else if (key != "end")
                $fatal(1, "%s: unknown key %s", params_name, key);
        end while (key != "end");
        $fclose(params_file);

        if (!seen_tau || !seen_instant || !seen_pedestal || !seen_feedthrough || !seen_sine || frames < 1)
            $fatal(1, "%s: the tau, instant and pedestal tables, the feedthrough, the sine and frames are needed",
                   params_name);
        if (vcm <= 0.0 || clock_period_ns <= 0.0 || step_ns <= 0.0 || amplitude == 0.0)
            $fatal(1, "%s: vcm, clock period, step and amplitude must be given", params_name);

        sampler_p.configure(vcm, clock_period_ns, step_ns);
        sampler_n.configure(vcm, clock_period_ns, step_ns);
        sampler_p.set_frame_period(frame_period_ns);
        sampler_n.set_frame_period(frame_period_ns);
        sampler_p.set_feedthrough(feedthrough);
        sampler_n.set_feedthrough(feedthrough);
        sampler_p.set_sine(amplitude, frequency, phase);
        sampler_n.set_sine(amplitude, frequency, phase);
    endtask

    // Frame n falls at n frame periods after the first fall. The samplers place the sine on
    // that grid themselves, so the picosecond rounding here never reaches the held values.
    real period, frame_ps, first_fall, fall, first_p, first_n, last_p, last_n;

    initial begin
        if (!$value$plusargs("params=%s", params_name))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("held=%s", held_name))
            $fatal(1, "no +held=FILE");
        read_parameters();
        held_file = $fopen(held_name, "w");
        if (held_file == 0)
            $fatal(1, "cannot write %s", held_name);

        period = clock_period_ns * 1e3;
        frame_ps = frame_period_ns * 1e3;
        first_fall = 3.0 * period;
        for (int n = 0; n < frames; n++) begin
            fall = first_fall + n * frame_ps;
            #(fall - 2.0 * period - $realtime) sample = 1'b1;
            #(fall - $realtime) sample = 1'b0;
            #(fall + 0.5 * period - $realtime);
            first_p = held_p;
            first_n = held_n;
            #(fall + 9.5 * period - $realtime);
            last_p = held_p;
            last_n = held_n;
            $fdisplay(held_file, "%.12e %.12e %.12e %.12e", first_p, first_n, last_p, last_n);
        end
        $fclose(held_file);
        $finish(0);
    end

endmodule
