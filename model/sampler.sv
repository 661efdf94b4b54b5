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

    real vcm = 0.6;
    real clock_period = 100e-9 / 12;
    real step = 0.25e-9;

    // tau against the single-ended input level
    int  points = 0;
    real point_level[MAX_POINTS];
    real point_tau[MAX_POINTS];
    real largest_tau = 0.0;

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

    task automatic add_tau(real level_v, real tau_ns);
        if (points == MAX_POINTS)
            $fatal(1, "sampler: more than %0d tau points", MAX_POINTS);
        if (points > 0 && level_v <= point_level[points - 1])
            $fatal(1, "sampler: tau levels must rise");
        if (tau_ns <= 0.0)
            $fatal(1, "sampler: tau must be positive");
        point_level[points] = level_v;
        point_tau[points] = tau_ns * 1e-9;
        if (point_tau[points] > largest_tau)
            largest_tau = point_tau[points];
        points++;
    endtask

    task automatic set_sine(real amplitude_v, real frequency_hz, real phase_rad);
        amplitude = amplitude_v;
        frequency = frequency_hz;
        phase = phase_rad;
    endtask

    // linear interpolation, end values held beyond the table
    function automatic real tau(real vin);
        if (vin <= point_level[0])
            return point_tau[0];
        for (int i = 1; i < points; i++)
            if (vin < point_level[i])
                return point_tau[i - 1] + (point_tau[i] - point_tau[i - 1])
                       * (vin - point_level[i - 1]) / (point_level[i] - point_level[i - 1]);
        return point_tau[points - 1];
    endfunction

    // Called once every tau point is in. Icarus spends about 7 us on the table search
    // above, so the sine path reads its coefficients from a grid of 8192 levels instead,
    // 0.24 mV apart over vcm +-1 V.
    task automatic configure(real common_mode, real clock_period_ns, real step_ns);
        real at, t;
        if (points == 0)
            $fatal(1, "sampler: no tau table");
        vcm = common_mode;
        clock_period = clock_period_ns * 1e-9;
        step = step_ns * 1e-9;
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
    real start, cycles, sine, cosine, turn_sine, turn_cosine, next_sine, base, swing;
    real omega, local_tau, gain, u0, u1;
    int  index;

    task automatic track_sine(int n);
        start = n * FRAME_CYCLES * clock_period - span;
        cycles = frequency * start;
        cycles = cycles - $floor(cycles);
        sine = $sin(2.0 * PI * cycles + phase);
        cosine = $cos(2.0 * PI * cycles + phase);
        turn_sine = $sin(2.0 * PI * frequency * h);
        turn_cosine = $cos(2.0 * PI * frequency * h);
        base = vcm + SIGN * level / 2.0;
        swing = SIGN * amplitude / 2.0;
        if ((level < 0.0 ? -level : level) + (amplitude < 0.0 ? -amplitude : amplitude) > 2.0 * GRID_REACH)
            $fatal(1, "sampler: input beyond vcm +-%0.1f V", GRID_REACH);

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

    always @(negedge sample)
        if (tracking) begin
            if (amplitude == 0.0)
                track_level();
            else
                track_sine(frame);
            held = top;
            frame++;
            tracking = 1'b0;
        end

endmodule
