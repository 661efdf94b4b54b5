// Split binary-weighted capacitor DAC of one side, real-number model
`timescale 1ps / 1ps

module cap_dac_model (
    input  logic       clk,
    input  logic [8:1] down,
    input  logic [8:1] up,
    input  logic       lsb,
    input  logic       cm_short,
    input  logic       sample,
    input  real        held,
    output real        top
);

    // Elements are numbered 8a, 8b, 7a, ... 1b, then lsb (16) and term (17).
    localparam int ELEMENTS = 18;
    localparam int LSB = 16;

    real vrefp = 1.0;
    real vrefn = 0.2;
    real vcm = 0.6;

    // element capacitance as the sum of its own units (fF)
    real capacitance[ELEMENTS];
    real parasitic = 0.0;

    // residual fraction of a pair's step at the next comparator edge
    real settling[6:8];

    // top-plate moves for every pattern of the a halves (down) and of the b halves (up)
    real moved_a[256];
    real moved_b[256];
    real moved_lsb;
    real residue_a[8];
    real residue_b[8];

    real pending = 0.0;
    logic [8:1] down_before = '0;
    logic [8:1] up_before = '0;

    function automatic int half_a(int k);
        return 16 - 2 * k;
    endfunction

    function automatic int half_b(int k);
        return 17 - 2 * k;
    endfunction

    task automatic add_unit(int element, real value_ff);
        if (element < 0 || element >= ELEMENTS)
            $fatal(1, "cap_dac_model: no element %0d", element);
        if (value_ff <= 0.0)
            $fatal(1, "cap_dac_model: unit of element %0d is not positive", element);
        capacitance[element] += value_ff;
    endtask

    task automatic set_parasitic(real value_ff);
        if (value_ff < 0.0)
            $fatal(1, "cap_dac_model: negative parasitic");
        parasitic = value_ff;
    endtask

    task automatic set_settling(int k, real fraction);
        settling[k] = fraction;
    endtask

    // Charge conservation on the top plate: each bottom plate's move from the start state,
    // times its capacitance, over all the capacitance on the top plate. The moves are
    // tabulated once every unit is in, so that a decision costs a table look-up.
    task automatic configure(real positive, real negative, real common_mode);
        vrefp = positive;
        vrefn = negative;
        vcm = common_mode;
        tabulate();
    endtask

    task automatic tabulate();
        real total = parasitic;
        real step_a[1:8];
        real step_b[1:8];

        foreach (capacitance[i])
            total += capacitance[i];
        if (total == 0.0)
            total = 1.0;
        for (int k = 1; k <= 8; k++) begin
            step_a[k] = (vrefn - vrefp) * capacitance[half_a(k)] / total;
            step_b[k] = (vrefp - vrefn) * capacitance[half_b(k)] / total;
        end
        moved_lsb = (vrefn - vrefp) * capacitance[LSB] / total;

        for (int pattern = 0; pattern < 256; pattern++) begin
            moved_a[pattern] = 0.0;
            moved_b[pattern] = 0.0;
            for (int k = 1; k <= 8; k++)
                if (pattern[k - 1]) begin
                    moved_a[pattern] += step_a[k];
                    moved_b[pattern] += step_b[k];
                end
        end

        // pairs 6 to 8, indexed by their rising controls
        for (int pattern = 0; pattern < 8; pattern++) begin
            residue_a[pattern] = 0.0;
            residue_b[pattern] = 0.0;
            for (int k = 6; k <= 8; k++)
                if (pattern[k - 6]) begin
                    residue_a[pattern] += settling[k] * step_a[k];
                    residue_b[pattern] += settling[k] * step_b[k];
                end
        end
    endtask

    // Only a control that rises during the conversion leaves a residue. Returning to the
    // start state happens while sample is high, where no decision follows.
    always @(down, up, lsb, cm_short, sample, held, pending) begin
        logic [8:1] rising_down, rising_up;
        rising_down = down & ~down_before;
        rising_up = up & ~up_before;
        if (sample !== 1'b1 && (rising_down[8:6] != 3'b000 || rising_up[8:6] != 3'b000))
            pending += residue_a[rising_down[8:6]] + residue_b[rising_up[8:6]];
        down_before = down;
        up_before = up;

        // The top plate follows the input while sample is high and nothing reads it then.
        // Icarus 13 gave a wrong $isunknown of these ports, hence the reduction.
        if (cm_short === 1'b1)
            top = vcm;
        else if (sample !== 1'b0 || ^{down, up, lsb} === 1'bx)
            top = held;
        else
            top = held + moved_a[down] + moved_b[up] + (lsb ? moved_lsb : 0.0) - pending;
    end

    // The step completes once the comparator has read it, so clear the residue after the edge.
    always @(posedge clk)
        if (pending != 0.0)
            pending <= 0.0;

endmodule
