// Self-checking testbench of sar_logic around the real-number model's sampler, DAC and comparator
`timescale 1ps / 1ps

module sar_logic_tb;

    localparam int HALF_PERIOD = 4167;
    localparam real LSB_MV = 1.5625;
    localparam real TRIM_STEP_MV = 0.25;
    localparam int CAL_DEADLINE = 128;
    localparam int FIRST_FRAME_AGE = 129;
    localparam int SETTLE_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;

    sar_logic dut (.*);

    always #HALF_PERIOD clk = !clk;

    int failures = 0;
    int checks = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0t ps: %s", $time, what);
    endfunction

    function automatic void expect_equal(string what, int seen, int wanted);
        checks++;
        if (seen !== wanted)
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
             data, valid, cal_done, cal_error)
        if (rst_n === 1'b1 && (clk !== 1'b0 || $time != last_fall))
            fail("an output changed away from a falling edge");

    // reference accumulator, stepped on every falling edge that follows a decision
    int  model_code;
    bit  model_stepped, model_last_up, model_fine, model_done;
    int  model_reversals;
    int  age;
    bit  tracking = 1'b0;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_code = 127;
            model_stepped = 0;
            model_fine = 0;
            model_done = 0;
            model_reversals = 0;
        end else if (tracking && comp_en === 1'b1 && cm_short === 1'b1 && !model_done) begin
            bit reversal;
            int step;
            reversal = model_stepped && (decision != model_last_up);
            step = (model_fine || reversal) ? 1 : 8;
            model_code = decision ? model_code + step : model_code - step;
            if (model_code > 254)
                model_code = 254;
            if (model_code < 0)
                model_code = 0;
            if (reversal && model_fine)
                model_reversals++;
            if (reversal)
                model_fine = 1;
            model_stepped = 1;
            model_last_up = decision;
            if (model_reversals == 8 || age == CAL_DEADLINE)
                model_done = 1;
        end
    end

    // cycle checks, just after each rising edge
    int frame_cycle = -1;
    int done_seen_at = -1;
    int expected_codes[$];
    int conversions = 0;

    always @(negedge sample)
        if (cal_done === 1'b1) begin
            real x_lsb;
            int code;
            x_lsb = (level * 1e3 - held_threshold_mv()) / LSB_MV;
            code = 512 + int'($ceil(x_lsb)) - 1;
            expected_codes.push_back(code < 0 ? 0 : code > 1023 ? 1023 : code);
        end

    always @(posedge clk) begin
        #1;
        if (tracking) begin
            if (cal_done !== 1'b1) begin
                expect_equal("sample in calibration", sample, 0);
                expect_equal("cm_short in calibration", cm_short, 1);
                expect_equal("comp_en in calibration", comp_en, age >= SETTLE_CYCLES);
                expect_equal("DAC controls in calibration",
                             |{down_p, up_p, down_n, up_n, lsb_p, lsb_n}, 0);
                expect_equal("valid in calibration", valid, 0);
                expect_equal("trimp", trimp, (model_code + 1) >> 1);
                expect_equal("trimn", trimn, 127 - (model_code >> 1));
                if (age >= CAL_DEADLINE)
                    fail($sformatf("cal_done still low in cycle %0d", age));
            end else if (done_seen_at < 0) begin
                done_seen_at = age;
                expect_equal("cal_done against the reference loop", model_done, 1);
                expect_equal("held code", trimp + 127 - trimn, model_code);
                expect_equal("cal_error", cal_error, model_code == 0 || model_code == 254);
                expect_equal("sample in the gap cycle", sample, 0);
                expect_equal("cm_short in the gap cycle", cm_short, 0);
                expect_equal("comp_en in the gap cycle", comp_en, 0);
            end else if (frame_cycle < 0 && sample !== 1'b1) begin
                expect_equal("sample in the gap cycles", sample, 0);
                expect_equal("cm_short in the gap cycles", cm_short, 0);
                expect_equal("comp_en in the gap cycles", comp_en, 0);
            end else begin
                if (frame_cycle < 0) begin
                    expect_equal("first frame on the grid after calibration", age,
                                 FIRST_FRAME_AGE - 12 * ((FIRST_FRAME_AGE - done_seen_at - 1) / 12));
                    frame_cycle = 0;
                end
                check_frame_cycle(frame_cycle);
                frame_cycle = (frame_cycle + 1) % 12;
            end
            age++;
        end
    end

    task automatic check_frame_cycle(int c);
        int pairs, lsbs;
        logic [8:1] settled;
        expect_equal("sample", sample, c <= 1);
        expect_equal("comp_en", comp_en, c >= 2);
        expect_equal("cm_short after calibration", cm_short, 0);
        expect_equal("cal_done after calibration", cal_done, 1);
        if (c == 0 && conversions + expected_codes.size() > 0)
            expect_equal("valid in cycle 0", valid, 1);
        else
            expect_equal("valid", valid, 0);
        if (valid === 1'b1) begin
            if (expected_codes.size() == 0)
                fail("valid without a sampled input");
            else
                expect_equal("data", data, expected_codes.pop_front());
            conversions++;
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

    // one calibration and a set of conversions
    task automatic run(real offset, int targets[], bit must_reach);
        real residual_mv;
        int start_failures = failures;

        set_offset(offset);
        level = 0.0;
        rst_n = 1'b0;
        tracking = 1'b0;
        repeat (3) @(posedge clk);
        @(posedge clk);
        rst_n = 1'b1;
        age = 0;
        frame_cycle = -1;
        done_seen_at = -1;
        conversions = 0;
        expected_codes.delete();
        tracking = 1'b1;

        for (int k = 0; k < CAL_DEADLINE + 4 && cal_done !== 1'b1; k++)
            @(posedge clk);
        if (cal_done !== 1'b1) begin
            fail($sformatf("offset %0.2f mV: no cal_done", offset));
            return;
        end

        residual_mv = -held_threshold_mv();
        if (must_reach) begin
            checks++;
            if (residual_mv > TRIM_STEP_MV || residual_mv < -TRIM_STEP_MV)
                fail($sformatf("offset %0.2f mV left %0.3f mV after trim", offset, residual_mv));
            expect_equal("cal_error for an offset in range", cal_error, 0);
        end else begin
            expect_equal("cal_error for an offset out of range", cal_error, 1);
        end

        // each frame tracks the next input, chosen mid-LSB for its target code
        foreach (targets[i]) begin
            @(posedge sample);
            if (targets[i] > 1023)
                level = 700 * LSB_MV * 1e-3;
            else if (targets[i] < 0)
                level = -700 * LSB_MV * 1e-3;
            else
                level = ((targets[i] - 511.5) * LSB_MV - residual_mv) * 1e-3;
        end
        @(posedge sample);
        level = 0.0;
        repeat (14) @(posedge clk);
        expect_equal("conversions checked", conversions, targets.size() + 1);

        $display("offset %7.2f mV: code %3d, cal_done seen in cycle %3d, residue %6.3f mV, cal_error %0d, %0d new failures",
                 offset, trimp + 127 - trimn, done_seen_at, residual_mv, cal_error,
                 failures - start_failures);
        tracking = 1'b0;
    endtask

    // reset asserted between clock edges must clear every output at once
    task automatic check_async_reset();
        repeat (5) @(posedge clk);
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
        expect_equal("data and flags in reset", {data, valid, cal_done, cal_error}, 0);
    endtask

    int codes_a[] = '{512, 511, 0, 1023, 1, 1022, 256, 255, 700, 345, 2000, -5};
    int codes_b[] = '{513, 510, 768, 100};

    initial begin
        run(0.0, codes_a, 1);
        check_async_reset();
        run(10.3, codes_b, 1);
        run(-7.9, codes_b, 1);
        run(25.1, codes_b, 1);
        run(-30.2, codes_b, 1);
        run(0.12, codes_b, 1);
        run(-1.3, codes_a, 1);
        check_async_reset();
        run(45.0, codes_b, 0);
        run(-40.0, codes_b, 0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #20ms;
        $fatal(1, "time-out with %0d failures", failures);
    end

endmodule
