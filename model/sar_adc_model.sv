// Real-number model of the whole converter around the real sar_logic.
// Two samplers, two DACs and the comparator stand in for the analog blocks, with every figure
// they need read at time zero from a parameter file. The logic runs its own calibration after
// reset, and the codes of the conversions that follow are written out one a line.
`timescale 1ps / 1ps

module sar_adc_model;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;

    real level = 0.0;
    real held_p, held_n, top_p, top_n;

    sar_logic logic_block (.*, .recal(1'b0), .trim_load(1'b0), .trim_in(8'd0), .trim_code());

    sampler #(.SIGN(1.0)) sampler_p (.sample, .cm_short, .level, .held(held_p));
    sampler #(.SIGN(-1.0)) sampler_n (.sample, .cm_short, .level, .held(held_n));

    cap_dac_model dac_p (.clk, .down(down_p), .up(up_p), .lsb(lsb_p), .cm_short, .sample,
                         .held(held_p), .top(top_p));
    cap_dac_model dac_n (.clk, .down(down_n), .up(up_n), .lsb(lsb_n), .cm_short, .sample,
                         .held(held_n), .top(top_n));

    comparator_model comparator (.clk, .comp_en, .top_p, .top_n, .trimp, .trimn, .decision);

    // parameter file
    string params_name, codes_name, calibration_name;
    int    params_file;
    real   vdd, vrefp, vrefn, vcm, clock_period_ns, step_ns;
    string input_kind;
    int    conversions;
    real   levels[$];
    real   amplitude, frequency, phase;
    real   noise_mv;
    int    seed;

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

    function automatic int whole(string what);
        int value;
        if ($fscanf(params_file, "%d", value) != 1)
            $fatal(1, "%s: no count for %s", params_name, what);
        return value;
    endfunction

    string element_names[18] = '{"8a", "8b", "7a", "7b", "6a", "6b", "5a", "5b", "4a", "4b",
                                 "3a", "3b", "2a", "2b", "1a", "1b", "lsb", "term"};
    string needed[16] = '{"vdd", "vrefp", "vrefn", "vcm", "clock_period_ns", "sampler_step_ns",
                          "sampler_tau", "sampler_instant", "sampler_pedestal", "sampler_feedthrough",
                          "comparator_offset", "comparator_noise_mv_rms", "comparator_seed",
                          "input", "dac", "end"};
    bit    seen[16];
    bit    seen_units[2][18];
    bit    seen_parasitic[2];
    bit    seen_settling[6:8];

    task automatic read_dac();
        string side = token();
        string element = token();
        int    index = -1;
        int    count;
        real   value;

        if (side != "p" && side != "n")
            $fatal(1, "%s: no DAC side %s", params_name, side);
        if (element == "parasitic_ff") begin
            value = number(element);
            if (side == "p")
                dac_p.set_parasitic(value);
            else
                dac_n.set_parasitic(value);
            seen_parasitic[side == "n"] = 1;
            return;
        end

        foreach (element_names[i])
            if (element == element_names[i])
                index = i;
        if (index < 0)
            $fatal(1, "%s: no DAC element %s", params_name, element);
        if (seen_units[side == "n"][index])
            $fatal(1, "%s: DAC element %s of side %s given twice", params_name, element, side);
        seen_units[side == "n"][index] = 1;
        count = whole(element);
        if (count < 1)
            $fatal(1, "%s: element %s of side %s has no units", params_name, element, side);
        repeat (count) begin
            value = number(element);
            if (side == "p")
                dac_p.add_unit(index, value);
            else
                dac_n.add_unit(index, value);
        end
    endtask

    task automatic read_input();
        input_kind = token();
        if (input_kind == "sine") begin
            amplitude = number("amplitude");
            frequency = number("frequency");
            conversions = whole("conversions");
            phase = number("phase");
        end else if (input_kind == "levels") begin
            conversions = whole("levels");
            repeat (conversions)
                levels.push_back(number("level"));
        end else begin
            $fatal(1, "%s: no input kind %s", params_name, input_kind);
        end
        if (conversions < 1)
            $fatal(1, "%s: no conversions asked for", params_name);
    endtask

    task automatic read_parameters();
        string key;
        int    known;
        real   at, tau, delay, step, share, fraction, offset;
        int    k, code;

        params_file = $fopen(params_name, "r");
        if (params_file == 0)
            $fatal(1, "cannot open %s", params_name);

        do begin
            key = token();
            known = -1;
            foreach (needed[i])
                if (key == needed[i])
                    known = i;
            if (known >= 0)
                seen[known] = 1;
            // Icarus cannot take a string as a case expression, hence the chain.
            if (key == "vdd")
                vdd = number(key);
            else if (key == "vrefp")
                vrefp = number(key);
            else if (key == "vrefn")
                vrefn = number(key);
            else if (key == "vcm")
                vcm = number(key);
            else if (key == "clock_period_ns")
                clock_period_ns = number(key);
            else if (key == "sampler_step_ns")
                step_ns = number(key);
            else if (key == "sampler_tau") begin
                at = number(key);
                tau = number(key);
                sampler_p.add_tau(at, tau);
                sampler_n.add_tau(at, tau);
            end else if (key == "sampler_instant") begin
                at = number(key);
                delay = number(key);
                sampler_p.add_instant(at, delay);
                sampler_n.add_instant(at, delay);
            end else if (key == "sampler_pedestal") begin
                at = number(key);
                step = number(key);
                sampler_p.add_pedestal(at, step);
                sampler_n.add_pedestal(at, step);
            end else if (key == "sampler_feedthrough") begin
                share = number(key);
                sampler_p.set_feedthrough(share);
                sampler_n.set_feedthrough(share);
            end else if (key == "dac")
                read_dac();
            else if (key == "settling") begin
                k = whole(key);
                fraction = number(key);
                if (k < 6 || k > 8 || fraction <= -1.0 || fraction >= 1.0)
                    $fatal(1, "%s: bad settling entry for pair %0d", params_name, k);
                seen_settling[k] = 1;
                dac_p.set_settling(k, fraction);
                dac_n.set_settling(k, fraction);
            end else if (key == "comparator_offset") begin
                code = whole(key);
                offset = number(key);
                comparator.add_offset(code, offset);
            end else if (key == "comparator_noise_mv_rms")
                noise_mv = number(key);
            else if (key == "comparator_seed")
                seed = whole(key);
            else if (key == "input")
                read_input();
            else if (key != "end")
                $fatal(1, "%s: unknown key %s", params_name, key);
        end while (key != "end");
        $fclose(params_file);

        foreach (needed[i])
            if (!seen[i])
                $fatal(1, "%s: %s is missing", params_name, needed[i]);
        foreach (element_names[i])
            if (!seen_units[0][i] || !seen_units[1][i])
                $fatal(1, "%s: DAC element %s is missing", params_name, element_names[i]);
        if (!seen_parasitic[0] || !seen_parasitic[1])
            $fatal(1, "%s: a DAC parasitic is missing", params_name);
        for (int i = 6; i <= 8; i++)
            if (!seen_settling[i])
                $fatal(1, "%s: settling of pair %0d is missing", params_name, i);
        if (!(vdd >= vrefp && vrefp > vcm && vcm > vrefn && vrefn >= 0.0))
            $fatal(1, "%s: references outside 0 to vdd or out of order", params_name);
        if (clock_period_ns <= 0.0 || step_ns <= 0.0)
            $fatal(1, "%s: clock period and sampler step must be positive", params_name);
        if (noise_mv < 0.0)
            $fatal(1, "%s: negative noise", params_name);

        comparator.set_noise(noise_mv, seed);
        sampler_p.configure(vcm, clock_period_ns, step_ns);
        sampler_n.configure(vcm, clock_period_ns, step_ns);
        if (input_kind == "sine") begin
            sampler_p.set_sine(amplitude, frequency, phase);
            sampler_n.set_sine(amplitude, frequency, phase);
        end
        dac_p.configure(vrefp, vrefn, vcm);
        dac_n.configure(vrefp, vrefn, vcm);
    endtask

    // The clock runs on a whole-picosecond half period. The samplers place the input on the
    // nominal period, so this rounding never reaches the spectrum.
    int half_period = 0;
    always begin
        wait (half_period > 0);
        #(half_period);
        clk = !clk;
    end

    // A levels run converts a warm-up frame at the first level ahead of the levels.
    int frames_started = 0;
    always @(posedge sample) begin
        if (input_kind == "levels")
            level = levels[frames_started == 0 ? 0 : frames_started - 1];
        frames_started++;
    end

    int cycle = 0;
    int done_cycle = -1;
    int held_code = -1;
    int written = 0;
    int warm_up = 0;
    int codes_file;

    always @(posedge clk) begin
        if (rst_n === 1'b1)
            cycle++;
        if (cal_done === 1'b1 && done_cycle < 0) begin
            done_cycle = cycle;
            held_code = int'(trimp) + 127 - int'(trimn);
        end
        if (valid === 1'b1) begin
            if (^data === 1'bx)
                $fatal(1, "unknown output code in cycle %0d", cycle);
            if (input_kind == "levels" && warm_up == 0) begin
                warm_up = 1;
            end else begin
                $fdisplay(codes_file, "%0d", data);
                written++;
                if (written == conversions)
                    finish();
            end
        end
        if (cycle > 140 + 12 * (conversions + 3))
            $fatal(1, "time-out: %0d of %0d codes in cycle %0d", written, conversions, cycle);
    end

    task automatic finish();
        int calibration_file;
        $fclose(codes_file);
        calibration_file = $fopen(calibration_name, "w");
        if (calibration_file == 0)
            $fatal(1, "cannot write %s", calibration_name);
        $fdisplay(calibration_file, "held_code %0d", held_code);
        $fdisplay(calibration_file, "cal_done_cycle %0d", done_cycle);
        $fdisplay(calibration_file, "cal_error %0d", cal_error);
        $fdisplay(calibration_file, "decisions %0d", comparator.fired);
        $fclose(calibration_file);
        $finish(0);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_name))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("codes=%s", codes_name))
            $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("calibration=%s", calibration_name))
            $fatal(1, "no +calibration=FILE");
        read_parameters();
        half_period = $rtoi(clock_period_ns * 500.0 + 0.5);
        codes_file = $fopen(codes_name, "w");
        if (codes_file == 0)
            $fatal(1, "cannot write %s", codes_name);

        // Reset is released on a rising edge, as the logic asks. The nonblocking release
        // makes that edge cycle 0 for the counter below.
        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
    end

endmodule
