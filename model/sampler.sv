// Bootstrapped sampling switch of one side, real-number model
`timescale 1ps / 1ps

module sampler #(
    parameter real SIGN = 1.0,
    parameter int MAX_POINTS = 32
) (
    input  logic sample,
    input  logic cm_short,
    input  real  level,
    output real  held
);

    localparam real PI = 3.141592653589793;
    localparam int FRAME_CYCLES = 12;
    localparam int TRACK_CYCLES = 2;
    localparam real HISTORY_TAUS = 5.0;
    localparam int GRID = 8192;
    localparam real GRID_REACH = 1.0;

    localparam int HOLD_CYCLES = FRAME_CYCLES - TRACK_CYCLES;
    // the hold updates land this long before each rising clock edge, ahead of the decision
    localparam real UPDATE_LEAD_PS = 50.0;

    real vcm = 0.6;
    real clock_period = 100e-9 / 12;
    real frame_period = 100e-9;
    real step = 0.25e-9;

    // tables against the single-ended input level: tau, the sample instant after the falling
    // edge, and the pedestal of the switch's opening
    localparam int TAU = 0;
    localparam int INSTANT = 1;
    localparam int PEDESTAL = 2;
    int  table_points[3] = '{0, 0, 0};
    real table_level[3][MAX_POINTS];
    real table_value[3][MAX_POINTS];
    real largest_tau = 0.0;

    // share of an input move in hold that reaches the held top plate
    real feedthrough = 0.0;

    real amplitude = 0.0;
    real frequency = 0.0;
    real phase = 0.0;

    // integration window and sub-step of a sine, and each sub-step's two coefficients
    // tabulated against the input level
    real window, span, h;
    int  steps;
    real grid_scale, grid_offset;
    real grid_decay[GRID];
    real grid_ramp[GRID];

    int  frame = 0;
    real top = 0.6;

    task automatic add_point(int curve, string name, real level_v, real value);
        int count = table_points[curve];
        if (count == MAX_POINTS)
            $fatal(1, "sampler: more than %0d %s points", MAX_POINTS, name);
        if (count > 0 && level_v <= table_level[curve][count - 1])
            $fatal(1, "sampler: %s levels must rise", name);
        table_level[curve][count] = level_v;
        table_value[curve][count] = value;
        table_points[curve] = count + 1;
    endtask

    task automatic add_tau(real level_v, real tau_ns);
        if (tau_ns <= 0.0)
            $fatal(1, "sampler: tau must be positive");
        add_point(TAU, "tau", level_v, tau_ns * 1e-9);
        if (tau_ns * 1e-9 > largest_tau)
            largest_tau = tau_ns * 1e-9;
    endtask

    task automatic add_instant(real level_v, real delay_ps);
        if (delay_ps < -2000.0 || delay_ps > 2000.0)
            $fatal(1, "sampler: instant %0.1f ps is beyond +-2 ns", delay_ps);
        add_point(INSTANT, "instant", level_v, delay_ps * 1e-12);
    endtask

    task automatic add_pedestal(real level_v, real pedestal_mv);
        if (pedestal_mv < -100.0 || pedestal_mv > 100.0)
            $fatal(1, "sampler: pedestal %0.2f mV is beyond +-100 mV", pedestal_mv);
        add_point(PEDESTAL, "pedestal", level_v, pedestal_mv * 1e-3);
    endtask

    task automatic set_feedthrough(real share);
        if (share < -0.01 || share > 0.01)
            $fatal(1, "sampler: feedthrough %g is beyond +-0.01", share);
        feedthrough = share;
    endtask

    // frames of another length than 12 clock periods, for a testbench of the sampler alone
    task automatic set_frame_period(real period_ns);
        if (period_ns * 1e-9 < FRAME_CYCLES * clock_period * (1.0 - 1e-9))
            $fatal(1, "sampler: a frame of %0.3f ns is shorter than 12 clock periods", period_ns);
        frame_period = period_ns * 1e-9;
    endtask

    task automatic set_sine(real amplitude_v, real frequency_hz, real phase_rad);
        amplitude = amplitude_v;
        frequency = frequency_hz;
        phase = phase_rad;
    endtask

    // linear interpolation, end values held beyond the table, 0 for an empty table
    function automatic real lookup(int curve, real vin);
        int count = table_points[curve];
        if (count == 0)
            return 0.0;
        if (vin <= table_level[curve][0])
            return table_value[curve][0];
        for (int i = 1; i < count; i++)
            if (vin < table_level[curve][i])
                return table_value[curve][i - 1] + (table_value[curve][i] - table_value[curve][i - 1])
                       * (vin - table_level[curve][i - 1]) / (table_level[curve][i] - table_level[curve][i - 1]);
        return table_value[curve][count - 1];
    endfunction

    function automatic real tau(real vin);
        return lookup(TAU, vin);
    endfunction

    function automatic real instant(real vin);
        return lookup(INSTANT, vin);
    endfunction

    function automatic real pedestal(real vin);
        return lookup(PEDESTAL, vin);
    endfunction

    // Called once every tau point is in. Icarus spends about 7 us on the table search
    // above, so the sine path reads its coefficients from a grid of 8192 levels instead,
    // 0.24 mV apart over vcm +-1 V.
    task automatic configure(real common_mode, real clock_period_ns, real step_ns);
        real at, t;
        if (table_points[TAU] == 0)
            $fatal(1, "sampler: no tau table");
        vcm = common_mode;
        clock_period = clock_period_ns * 1e-9;
        step = step_ns * 1e-9;
        frame_period = FRAME_CYCLES * clock_period;
        top = vcm;
        held = vcm;

        window = TRACK_CYCLES * clock_period;
        span = HISTORY_TAUS * largest_tau;
        if (span > window)
            span = window;
        steps = $rtoi($ceil(span / step - 1e-6));
        h = span / steps;

        // nearest grid point to the middle of a sub-step, (u0 + u1) * scale - offset
        grid_scale = (GRID - 1) / (4.0 * GRID_REACH);
        grid_offset = (vcm - GRID_REACH) * 2.0 * grid_scale - 0.5;
        for (int i = 0; i < GRID; i++) begin
            at = vcm - GRID_REACH + i / (2.0 * grid_scale);
            t = tau(at);
            grid_decay[i] = $exp(-h / t);
            grid_ramp[i] = t * (1.0 - grid_decay[i]) / h;
        end
    endtask

    // A DC input needs one exact step over the whole window, from the top plate's last value.
    task automatic track_level();
        real target = vcm + SIGN * level / 2.0;
        top = target + (top - target) * $exp(-window / tau(target));
    endtask

    // A sine is integrated over the last five of the largest tau only, starting from the
    // linear steady state with the local tau, which keeps 8192 conversions inside the run's
    // CPU budget. What that start misses has decayed by exp(-5) at the sample instant.
    // The input is a function of the frame and of the time inside it, never of $realtime,
    // because a 1 ps grid cannot place the samples exactly 12 clock periods apart.
    // Each sub-step is exact for an input that moves linearly across it, with tau taken at
    // its middle level: v1 = u1 + (v0 - u0) * decay - (u1 - u0) * tau * (1 - decay) / h.
    // The window ends at the falling edge plus the instant of the level there, because the
    // switch opens later at some levels than at others.
    real start, cycles, sine, cosine, turn_sine, turn_cosine, next_sine, base, swing;
    real omega, local_tau, gain, u0, u1;
    real nominal, sampled_at, sampled_input, sampled_pedestal;
    int  index;

    function automatic real input_at(real t);
        real turns = frequency * t;
        turns = turns - $floor(turns);
        return base + swing * $sin(2.0 * PI * turns + phase);
    endfunction

    task automatic track_sine(int n);
        base = vcm + SIGN * level / 2.0;
        swing = SIGN * amplitude / 2.0;
        if ((level < 0.0 ? -level : level) + (amplitude < 0.0 ? -amplitude : amplitude) > 2.0 * GRID_REACH)
            $fatal(1, "sampler: input beyond vcm +-%0.1f V", GRID_REACH);

        nominal = n * frame_period;
        sampled_at = nominal + instant(input_at(nominal));
        start = sampled_at - span;
        cycles = frequency * start;
        cycles = cycles - $floor(cycles);
        sine = $sin(2.0 * PI * cycles + phase);
        cosine = $cos(2.0 * PI * cycles + phase);
        turn_sine = $sin(2.0 * PI * frequency * h);
        turn_cosine = $cos(2.0 * PI * frequency * h);

        u0 = base + swing * sine;
        omega = 2.0 * PI * frequency;
        local_tau = tau(u0);
        gain = 1.0 / (1.0 + omega * omega * local_tau * local_tau);
        top = base + swing * gain * (sine - omega * local_tau * cosine);

        repeat (steps) begin
            next_sine = sine * turn_cosine + cosine * turn_sine;
            cosine = cosine * turn_cosine - sine * turn_sine;
            sine = next_sine;
            u1 = base + swing * sine;
            index = $rtoi((u0 + u1) * grid_scale - grid_offset);
            top = u1 + (top - u0) * grid_decay[index] - (u1 - u0) * grid_ramp[index];
            u0 = u1;
        end
        sampled_input = u0;
    endtask

    // top plates shorted to vcm
    always @(posedge cm_short) begin
        top = vcm;
        held = vcm;
    end

    // Sample leaves X for 0 at reset, which is no sample instant.
    bit tracking = 1'b0;
    always @(posedge sample)
        tracking = 1'b1;

    event hold_started;
    always @(negedge sample)
        if (tracking) begin
            if (amplitude == 0.0)
                track_level();
            else
                track_sine(frame);
            sampled_pedestal = pedestal(top);
            held = top + sampled_pedestal;
            frame++;
            tracking = 1'b0;
            if (amplitude != 0.0 && feedthrough != 0.0)
                -> hold_started;
        end

    // In hold the input still reaches the top plate through the switch's own capacitance.
    // The held value follows it at every rising clock edge, where the comparator reads it,
    // and stops once sample rises again.
    real opened, elapsed, moved;
    always @(hold_started) begin
        opened = $realtime;
        for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
            elapsed = (cycle - 0.5) * clock_period;
            #(opened + elapsed * 1e12 - UPDATE_LEAD_PS - $realtime);
            if (sample === 1'b1)
                break;
            moved = input_at(nominal + elapsed) - sampled_input;
            held = top + sampled_pedestal + feedthrough * moved;
        end
    end

endmodule
