// Self-checking testbench of sar_logic around the real-number model's sampler, DAC and comparator
`timescale 1ps / 1ps

module sar_logic_tb;

    localparam int HALF_PERIOD = 4167;
    localparam real LSB_MV = 1.5625;
    localparam real TRIM_STEP_MV = 0.25;
    localparam int SETTLE_CYCLES = 16;
    localparam int LAST_CAL_CYCLE = 127;
    localparam int CODE_MAX = 254;
    // frame cycle of cycle c after reset release is (c + 3) mod 12, so frames start at 9 + 12k
    localparam int GRID_SHIFT = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision;
    logic       recal = 1'b0;
    logic       trim_load = 1'b0;
    logic [7:0] trim_in = '0;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;
    logic [7:0] trim_code;

    sar_logic dut (.*);

    always #HALF_PERIOD clk = !clk;

    int failures = 0;
    int checks = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0t ps: %s", $time, what);
    endfunction

    // four-state: a seen value with any X or Z bit fails whatever is expected
    function automatic void expect_equal(string what, logic [63:0] seen, logic [63:0] wanted);
        checks++;
        if ($isunknown(seen) || seen !== wanted)
            fail($sformatf("%s is %0d, expected %0d", what, seen, wanted));
    endfunction

    // model blocks, ideal: equal units, no parasitic, no settling error, no noise
    localparam real VCM = 0.6;
    localparam real UNIT_FF = 6.3;

    real offset_mv = 0.0;
    real level = 0.0;
    real held_p, held_n, top_p, top_n;

    sampler #(.SIGN(1.0)) sampler_p (.sample, .cm_short, .level, .held(held_p));
    sampler #(.SIGN(-1.0)) sampler_n (.sample, .cm_short, .level, .held(held_n));

    cap_dac_model dac_p (.clk, .down(down_p), .up(up_p), .lsb(lsb_p), .cm_short, .sample,
                         .held(held_p), .top(top_p));
    cap_dac_model dac_n (.clk, .down(down_n), .up(up_n), .lsb(lsb_n), .cm_short, .sample,
                         .held(held_n), .top(top_n));

    comparator_model #(.DELAY_PS(200)) comparator (.clk, .comp_en, .top_p, .top_n, .trimp, .trimn,
                                                   .decision);

    task automatic configure_dac(int side);
        for (int element = 0; element < 18; element++) begin
            int count = element < 16 ? 1 << (7 - element / 2) : 1;
            repeat (count)
                if (side == 0)
                    dac_p.add_unit(element, UNIT_FF);
                else
                    dac_n.add_unit(element, UNIT_FF);
        end
    endtask

    real tau_levels[5] = '{0.2, 0.4, 0.6, 0.8, 1.0};
    real taus[5] = '{0.85, 0.88, 0.9, 0.93, 0.97};

    initial begin
        foreach (tau_levels[i]) begin
            sampler_p.add_tau(tau_levels[i], taus[i]);
            sampler_n.add_tau(tau_levels[i], taus[i]);
        end
        sampler_p.configure(VCM, 2.0 * HALF_PERIOD * 1e-3, 0.25);
        sampler_n.configure(VCM, 2.0 * HALF_PERIOD * 1e-3, 0.25);
        configure_dac(0);
        configure_dac(1);
        dac_p.configure(1.0, 0.2, VCM);
        dac_n.configure(1.0, 0.2, VCM);
    end

    // Input at which the comparator flips at a trim code: the trim moves it up by
    // TRIM_STEP_MV a code, and offset_mv is what the trim has to take out. The residue
    // printed below is offset_mv less the trim, so it has the opposite sign.
    function automatic real threshold_mv(int code);
        return (code - 127) * TRIM_STEP_MV - offset_mv;
    endfunction

    function automatic real held_threshold_mv();
        return threshold_mv(int'(trimp) + 127 - int'(trimn));
    endfunction

    task automatic set_offset(real offset);
        offset_mv = offset;
        comparator.clear_offsets();
        comparator.add_offset(0, threshold_mv(0));
        comparator.add_offset(254, threshold_mv(254));
    endtask

    // outputs move only just after a falling edge
    time last_fall = 0;
    always @(negedge clk) last_fall = $time;

    always @(sample, cm_short, comp_en, down_p, up_p, down_n, up_n, lsb_p, lsb_n, trimp, trimn,
             data, valid, cal_done, cal_error, trim_code)
        if (rst_n === 1'b1 && (clk !== 1'b0 || $time != last_fall))
            fail("an output changed away from a falling edge");

    // Reference sequence, stepped on every falling edge after reset release. A retrim is asked
    // for by a rise of recal in a held state, starts at the end of the frame (at once while
    // waiting for the grid) and steps by single codes from the held code.
    typedef enum {SETTLING, CALIBRATING, WAITING, CONVERTING} phase_t;

    phase_t phase;
    int  edges;
    int  cal_age;
    int  model_code;
    bit  model_stepped, model_last_up, model_fine, model_error;
    int  model_reversals;
    bit  recal_before, retrim_due, data_due;
    int  loads = 0;
    bit  tracking = 1'b0;

    function automatic bit frame_end(int cycle);
        return (cycle + GRID_SHIFT) % 12 == 11;
    endfunction

    function automatic void step_accumulator();
        bit reversal;
        int step;
        reversal = model_stepped && (decision != model_last_up);
        step = (model_fine || reversal) ? 1 : 8;
        model_code = decision ? model_code + step : model_code - step;
        if (model_code > CODE_MAX)
            model_code = CODE_MAX;
        if (model_code < 0)
            model_code = 0;
        if (reversal && model_fine)
            model_reversals++;
        if (reversal)
            model_fine = 1;
        model_stepped = 1;
        model_last_up = decision;
        if (model_reversals == 8 || cal_age == LAST_CAL_CYCLE) begin
            phase = WAITING;
            model_error = model_code == 0 || model_code == CODE_MAX;
        end
    endfunction

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase = SETTLING;
            edges = 0;
            cal_age = 0;
            model_code = 127;
            model_stepped = 0;
            model_fine = 0;
            model_reversals = 0;
            model_error = 0;
            recal_before = 0;
            retrim_due = 0;
            data_due = 0;
        end else if (tracking) begin
            bit held, request, start;
            held = phase == WAITING || phase == CONVERTING;
            request = held && recal && !recal_before;
            recal_before = recal;
            data_due = phase == CONVERTING && frame_end(edges);
            start = held && (retrim_due || request) && (phase == WAITING || frame_end(edges));
            retrim_due = (retrim_due || request) && !start;

            case (phase)
                SETTLING:
                    if (cal_age == SETTLE_CYCLES - 1)
                        phase = CALIBRATING;
                CALIBRATING:
                    step_accumulator();
                WAITING:
                    if (frame_end(edges))
                        phase = CONVERTING;
                default: ;
            endcase

            if (held && trim_load) begin
                model_code = trim_in > CODE_MAX ? CODE_MAX : trim_in;
                loads++;
            end

            cal_age++;
            if (start) begin
                phase = SETTLING;
                cal_age = 0;
                model_stepped = 0;
                model_fine = 1;
                model_reversals = 0;
                model_error = 0;
            end
            edges++;
        end
    end

    // cycle checks, just after each rising edge
    int  conversions = 0;
    int  expected_codes[$];
    real frame_threshold;
    bit  frame_disturbed;
    int  done_rose_at = -1, done_fell_at = -1, short_rose_at = -1, first_frame_at = -1;
    int  valid_in_retrim = 0;
    int  retrims_seen = 0;
    logic done_before = 1'b0, short_before = 1'b1;

    always @(posedge clk) begin
        #1;
        if (tracking)
            check_cycle();
    end

    task automatic check_cycle();
        // events that the scenarios check, as the logic shows them
        if (cal_done === 1'b1 && done_before !== 1'b1) begin
            done_rose_at = edges;
            first_frame_at = -1;
        end
        if (cal_done === 1'b0 && done_before === 1'b1)
            done_fell_at = edges;
        if (cm_short === 1'b1 && short_before === 1'b0) begin
            short_rose_at = edges;
            retrims_seen++;
        end
        if (cal_done === 1'b1 && first_frame_at < 0 && sample === 1'b1)
            first_frame_at = edges;
        done_before = cal_done;
        short_before = cm_short;

        expect_equal("trim_code", trim_code, trimp + 127 - trimn);
        expect_equal("trimp", trimp, (model_code + 1) >> 1);
        expect_equal("trimn", trimn, 127 - (model_code >> 1));
        expect_equal("valid", valid, data_due);
        if (valid === 1'b1)
            check_data();

        case (phase)
            SETTLING, CALIBRATING: begin
                expect_equal("sample in calibration", sample, 0);
                expect_equal("cm_short in calibration", cm_short, 1);
                expect_equal("comp_en in calibration", comp_en, phase == CALIBRATING);
                expect_equal("DAC controls in calibration",
                             |{down_p, up_p, down_n, up_n, lsb_p, lsb_n}, 0);
                expect_equal("cal_done in calibration", cal_done, 0);
                expect_equal("cal_error in calibration", cal_error, 0);
                if (valid === 1'b1 && done_fell_at >= 0)
                    valid_in_retrim += edges > done_fell_at;
            end
            WAITING: begin
                expect_equal("sample in the gap cycles", sample, 0);
                expect_equal("cm_short in the gap cycles", cm_short, 0);
                expect_equal("comp_en in the gap cycles", comp_en, 0);
                expect_equal("DAC controls in the gap cycles",
                             |{down_p, up_p, down_n, up_n, lsb_p, lsb_n}, 0);
                expect_equal("cal_done when held", cal_done, 1);
                expect_equal("cal_error when held", cal_error, model_error);
            end
            default: begin
                check_frame_cycle((edges + GRID_SHIFT) % 12);
                expect_equal("cal_done when held", cal_done, 1);
                expect_equal("cal_error when held", cal_error, model_error);
            end
        endcase

    endtask

    task automatic check_data();
        if (expected_codes.size() == 0) begin
            fail("valid without a sampled input");
            return;
        end
        if (expected_codes[0] >= 0)
            expect_equal("data", data, expected_codes[0]);
        void'(expected_codes.pop_front());
        conversions++;
    endtask

    task automatic check_frame_cycle(int c);
        logic [8:1] settled;
        expect_equal("sample", sample, c <= 1);
        expect_equal("comp_en", comp_en, c >= 2);
        expect_equal("cm_short after calibration", cm_short, 0);

        // The input was sampled at the last falling edge. A load or an offset change during the
        // decisions leaves that frame's code unknown.
        if (c == 2) begin
            real x_lsb;
            int code;
            frame_threshold = held_threshold_mv();
            frame_disturbed = 0;
            x_lsb = (level * 1e3 - frame_threshold) / LSB_MV;
            code = 512 + int'($ceil(x_lsb)) - 1;
            expected_codes.push_back(code < 0 ? 0 : code > 1023 ? 1023 : code);
        end else if (c > 2 && held_threshold_mv() != frame_threshold && !frame_disturbed) begin
            frame_disturbed = 1;
            if (expected_codes.size() > 0)
                expected_codes[expected_codes.size() - 1] = -1;
        end

        // pairs 8 down to 11 - c are switched by the start of cycle c
        settled = '0;
        for (int i = 1; i <= 8; i++)
            if (c >= 3 && i >= 11 - c)
                settled[i] = 1'b1;
        expect_equal("pairs switched", down_p | up_p, settled);
        expect_equal("pairs switched on the n side", down_n | up_n, settled);
        expect_equal("down_p against up_n", down_p, up_n);
        expect_equal("up_p against down_n", up_p, down_n);
        expect_equal("down_p and up_p together", down_p & up_p, 0);
        expect_equal("lsb unit", lsb_p + lsb_n, c == 11);
    endtask

    // scenario helpers: inputs change 2 ps after a rising edge and are seen at the falling edge
    task automatic next_cycle();
        @(posedge clk);
        #2;
    endtask

    task automatic to_frame_cycle(int c);
        do
            next_cycle();
        while (phase != CONVERTING || (edges + GRID_SHIFT) % 12 != c);
    endtask

    task automatic pulse_recal(int cycles);
        recal = 1'b1;
        repeat (cycles) next_cycle();
        recal = 1'b0;
    endtask

    function automatic int grid_start_after(int cycle);
        int first = cycle + 1;
        while ((first + GRID_SHIFT) % 12 != 0)
            first++;
        return first;
    endfunction

    task automatic release_reset(real offset);
        set_offset(offset);
        level = 0.0;
        recal = 1'b0;
        trim_load = 1'b0;
        trim_in = '0;
        rst_n = 1'b0;
        tracking = 1'b0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        conversions = 0;
        expected_codes.delete();
        done_rose_at = -1;
        done_fell_at = -1;
        short_rose_at = -1;
        first_frame_at = -1;
        done_before = 1'b0;
        short_before = 1'b1;
        tracking = 1'b1;
    endtask

    // Waits for cal_done and checks the hold against the timer, which starts after the falling
    // edge start (a retrim's first edge, or -1 for a release), then the residue and cal_error.
    task automatic await_hold(string what, int start, bit must_reach, output real residue_mv);
        while (cal_done !== 1'b1 && edges <= start + LAST_CAL_CYCLE + 4)
            next_cycle();
        if (cal_done !== 1'b1) begin
            fail($sformatf("%s: no cal_done", what));
            residue_mv = 0.0;
            return;
        end
        checks++;
        if (done_rose_at > start + LAST_CAL_CYCLE + 2)
            fail($sformatf("%s: cal_done in cycle %0d, started %0d", what, done_rose_at, start));

        residue_mv = -held_threshold_mv();
        checks++;
        if (must_reach && (residue_mv > TRIM_STEP_MV || residue_mv < -TRIM_STEP_MV))
            fail($sformatf("%s: offset %0.2f mV left %0.3f mV after trim", what, offset_mv, residue_mv));
        expect_equal("cal_error", cal_error, must_reach ? 0 : model_code == 0 || model_code == CODE_MAX);
    endtask

    task automatic check_first_frame(string what);
        int limit = edges + 14;
        while (first_frame_at < 0 && edges < limit)
            next_cycle();
        if (first_frame_at != grid_start_after(done_rose_at))
            fail($sformatf("%s: first frame in cycle %0d after cal_done in %0d", what, first_frame_at, done_rose_at));
        checks++;
    endtask

    // each frame tracks the next input, chosen mid-LSB for its target code
    task automatic convert(int targets[], real residue_mv);
        int start_count = conversions;
        foreach (targets[i]) begin
            @(posedge sample);
            if (targets[i] > 1023)
                level = 700 * LSB_MV * 1e-3;
            else if (targets[i] < 0)
                level = -700 * LSB_MV * 1e-3;
            else
                level = ((targets[i] - 511.5) * LSB_MV - residue_mv) * 1e-3;
        end
        @(posedge sample);
        level = 0.0;
        repeat (14) @(posedge clk);
        // the frame under way, the targets, then one more at zero
        expect_equal("conversions checked", conversions - start_count, targets.size() + 2);
    endtask

    // one calibration from reset and a set of conversions
    task automatic run(real offset, int targets[], bit must_reach);
        real residue_mv;
        int start_failures = failures;
        release_reset(offset);
        await_hold($sformatf("offset %0.2f mV", offset), -1, must_reach, residue_mv);
        check_first_frame("power-up");
        convert(targets, residue_mv);
        $display("offset %7.2f mV: code %3d, cal_done seen in cycle %3d, residue %6.3f mV, cal_error %0d, %0d new failures",
                 offset, trim_code, done_rose_at, residue_mv, cal_error, failures - start_failures);
    endtask

    // A retrim asked for in frame cycle at (12 for the idle wait after the last hold) with a
    // recal high for a number of cycles, after the offset has moved to offset.
    task automatic retrim(string what, real offset, int at, int cycles, int targets[], bit must_reach);
        real residue_mv;
        int start_failures = failures;
        int from_code = trim_code;
        int started = retrims_seen;
        int expected_start;

        valid_in_retrim = 0;
        if (at < 12) begin
            to_frame_cycle(0);
            set_offset(offset);
            if (at > 0)
                to_frame_cycle(at);
            expected_start = edges + (11 - at);
        end else begin
            if (phase != WAITING)
                fail($sformatf("%s: not waiting for the grid", what));
            set_offset(offset);
            expected_start = edges;
        end
        pulse_recal(cycles);

        while (cm_short !== 1'b1 && edges <= expected_start + 1)
            next_cycle();
        expect_equal($sformatf("%s: retrims started", what), retrims_seen - started, 1);
        expect_equal($sformatf("%s: cycle cm_short rose", what), short_rose_at, expected_start + 1);
        expect_equal($sformatf("%s: cycle cal_done fell", what), done_fell_at, expected_start + 1);

        await_hold(what, expected_start, must_reach, residue_mv);
        expect_equal($sformatf("%s: valid strobes in the retrim", what), valid_in_retrim, 0);
        check_first_frame(what);
        convert(targets, residue_mv);
        $display("%-34s offset %6.2f mV: code %3d to %3d, hold %3d cycles after the start, residue %6.3f mV, %0d new failures",
                 what, offset, from_code, trim_code, done_rose_at - expected_start - 1, residue_mv,
                 failures - start_failures);
    endtask

    // test load in a held state, seen at the next falling edge; returns once it has acted
    task automatic load(int code);
        int start_count = loads;
        trim_in = code;
        trim_load = 1'b1;
        next_cycle();
        trim_load = 1'b0;
        trim_in = 8'hxx;
        expect_equal("loads taken", loads - start_count, 1);
        expect_equal("trim_code after a load", trim_code, code > CODE_MAX ? CODE_MAX : code);
        expect_equal("trimp after a load", trimp, ((code > CODE_MAX ? CODE_MAX : code) + 1) >> 1);
        expect_equal("trimn after a load", trimn, 127 - ((code > CODE_MAX ? CODE_MAX : code) >> 1));
    endtask

    // reset asserted between clock edges must clear every output at once
    task automatic check_async_reset();
        #1500;
        tracking = 1'b0;
        rst_n = 1'b0;
        #10;
        expect_equal("sample in reset", sample, 0);
        expect_equal("cm_short in reset", cm_short, 1);
        expect_equal("comp_en in reset", comp_en, 0);
        expect_equal("DAC controls in reset", |{down_p, up_p, down_n, up_n, lsb_p, lsb_n}, 0);
        expect_equal("trimp in reset", trimp, 64);
        expect_equal("trimn in reset", trimn, 64);
        expect_equal("trim_code in reset", trim_code, 127);
        expect_equal("data and flags in reset", {data, valid, cal_done, cal_error}, 0);
    endtask

    int codes_a[] = '{512, 511, 0, 1023, 1, 1022, 256, 255, 700, 345, 2000, -5};
    int codes_b[] = '{513, 510, 768, 100};
    int codes_c[] = '{600, 400};
    int codes_none[];

    task automatic await_retrim_start(string what);
        int limit = edges + 14;
        while (cm_short !== 1'b1 && edges < limit)
            next_cycle();
        if (cm_short !== 1'b1)
            fail($sformatf("%s: no retrim", what));
    endtask

    // a retrim asked for outside the scenario task: waits for it, its hold and first frame
    task automatic follow_retrim(string what, int targets[]);
        real residue_mv;
        await_retrim_start(what);
        await_hold(what, short_rose_at - 1, 1, residue_mv);
        check_first_frame(what);
        convert(targets, residue_mv);
    endtask

    initial begin
        real residue_mv;
        int  seen;

        // power-up calibration over the trim range
        run(0.0, codes_a, 1);
        repeat (5) @(posedge clk);
        check_async_reset();
        run(10.3, codes_b, 1);
        run(-7.9, codes_b, 1);
        run(25.1, codes_b, 1);
        run(-30.2, codes_b, 1);
        run(0.12, codes_b, 1);
        run(-1.3, codes_a, 1);
        repeat (5) @(posedge clk);
        check_async_reset();
        run(45.0, codes_b, 0);
        run(-40.0, codes_b, 0);

        // retrim asked for at the first, a middle and the last cycle of a frame, after a drift,
        // then long drifts: one within the timer, one to the rail and one beyond the timer
        run(2.0, codes_c, 1);
        retrim("recal in frame cycle 0", 4.1, 0, 1, codes_c, 1);
        retrim("recal in frame cycle 5", -3.3, 5, 1, codes_c, 1);
        retrim("recal in frame cycle 11", -0.6, 11, 1, codes_c, 1);
        retrim("long drift", 22.4, 3, 1, codes_c, 1);
        retrim("drift to the top rail", 45.0, 2, 1, codes_c, 0);
        retrim("back from the rail", 14.0, 9, 1, codes_c, 1);
        retrim("drift beyond the timer", -20.0, 7, 1, codes_c, 0);

        // retrim in the idle wait for the grid, after power-up and after a retrim
        release_reset(-3.3);
        await_hold("power-up before an idle-wait retrim", -1, 1, residue_mv);
        retrim("recal in the idle wait", -2.1, 12, 1, codes_c, 1);
        to_frame_cycle(7);
        set_offset(5.0);
        pulse_recal(1);
        await_retrim_start("retrim before an idle-wait retrim");
        await_hold("retrim before an idle-wait retrim", short_rose_at - 1, 1, residue_mv);
        retrim("recal in the idle wait after a retrim", 4.4, 12, 1, codes_c, 1);

        // recal in the power-up calibration, in its settling and its steps, then a level that
        // rose in calibration and is still high at the hold: none of them starts a retrim
        release_reset(25.1);
        seen = retrims_seen;
        repeat (5) next_cycle();
        pulse_recal(1);
        repeat (14) next_cycle();
        pulse_recal(3);
        repeat (4) next_cycle();
        recal = 1'b1;
        await_hold("recal in calibration", -1, 1, residue_mv);
        check_first_frame("recal in calibration");
        convert(codes_c, residue_mv);
        expect_equal("retrims after recal in calibration", retrims_seen - seen, 0);
        recal = 1'b0;
        next_cycle();
        retrim("recal after the level fell", 24.0, 4, 1, codes_c, 1);

        // recal in a retrim, in its settling and in its steps
        to_frame_cycle(6);
        set_offset(16.0);
        pulse_recal(1);
        await_retrim_start("recal in a retrim");
        seen = retrims_seen;
        repeat (3) next_cycle();
        pulse_recal(2);
        repeat (15) next_cycle();
        pulse_recal(1);
        await_hold("recal in a retrim", short_rose_at - 1, 1, residue_mv);
        check_first_frame("recal in a retrim");
        convert(codes_c, residue_mv);
        expect_equal("retrims after recal in a retrim", retrims_seen - seen, 0);

        // recal held high for long: one retrim, then conversions while it stays high
        to_frame_cycle(8);
        set_offset(13.0);
        recal = 1'b1;
        seen = retrims_seen;
        follow_retrim("recal held high", codes_b);
        repeat (200) next_cycle();
        expect_equal("retrims with recal held high", retrims_seen - seen, 1);
        expect_equal("cal_done with recal held high", cal_done, 1);
        recal = 1'b0;
        next_cycle();
        retrim("recal after the long level", 12.5, 10, 1, codes_c, 1);

        // test loads while converting, clamped at 254, and a retrim from a loaded code
        to_frame_cycle(0);
        load(180);
        to_frame_cycle(4);
        load(255);
        to_frame_cycle(11);
        load(0);
        to_frame_cycle(0);
        set_offset(-10.1);
        load(87);
        convert(codes_c, -held_threshold_mv());
        retrim("retrim after loads", -9.2, 1, 1, codes_c, 1);

        // test loads in the idle wait
        release_reset(3.0);
        await_hold("power-up before loads in the idle wait", -1, 1, residue_mv);
        if (phase != WAITING)
            fail("no idle wait for the loads");
        load(201);
        load(127);
        check_first_frame("loads in the idle wait");
        convert(codes_c, -held_threshold_mv());

        // test loads in calibration and in a retrim are ignored
        release_reset(-6.2);
        repeat (3) next_cycle();
        seen = loads;
        trim_in = 8'd200;
        trim_load = 1'b1;
        repeat (20) next_cycle();
        trim_load = 1'b0;
        await_hold("loads in calibration", -1, 1, residue_mv);
        check_first_frame("loads in calibration");
        convert(codes_c, residue_mv);
        to_frame_cycle(3);
        set_offset(-4.0);
        pulse_recal(1);
        await_retrim_start("loads in a retrim");
        trim_in = 8'd30;
        trim_load = 1'b1;
        repeat (25) next_cycle();
        trim_load = 1'b0;
        expect_equal("loads taken in calibration and a retrim", loads - seen, 0);
        await_hold("loads in a retrim", short_rose_at - 1, 1, residue_mv);
        check_first_frame("loads in a retrim");
        convert(codes_c, residue_mv);

        // recal and trim_load at the same edge: both act, and the retrim starts from the
        // loaded code
        to_frame_cycle(5);
        trim_in = 8'd150;
        trim_load = 1'b1;
        recal = 1'b1;
        next_cycle();
        trim_load = 1'b0;
        recal = 1'b0;
        expect_equal("trim_code loaded with recal", trim_code, 150);
        follow_retrim("recal and a load at one edge", codes_c);

        // each one cycle ahead of the other
        to_frame_cycle(4);
        pulse_recal(1);
        load(100);
        follow_retrim("recal, then a load", codes_c);
        to_frame_cycle(9);
        load(160);
        pulse_recal(1);
        follow_retrim("a load, then recal", codes_c);

        // recal in the last frame cycle starts the retrim at once, so a load one cycle later
        // falls into the retrim and is ignored
        to_frame_cycle(11);
        pulse_recal(1);
        seen = loads;
        trim_in = 8'd220;
        trim_load = 1'b1;
        next_cycle();
        trim_load = 1'b0;
        expect_equal("load in the first cycle of a retrim", loads - seen, 0);
        await_hold("recal at the frame end, then a load", short_rose_at - 1, 1, residue_mv);
        check_first_frame("recal at the frame end, then a load");
        convert(codes_c, residue_mv);

        // reset in the middle of a retrim restarts everything as at power-up
        to_frame_cycle(2);
        set_offset(-12.0);
        pulse_recal(1);
        await_retrim_start("reset in a retrim");
        repeat (30) next_cycle();
        check_async_reset();
        run(-12.0, codes_c, 1);

        $display("retrims = %0d, loads = %0d, end at %0t ps", retrims_seen, loads, $time);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #100us;
        $fatal(1, "time-out with %0d failures", failures);
    end

endmodule
