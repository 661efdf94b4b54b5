// This block sequences the SAR conversion and trims the comparator offset at power-up.
// After reset we short the DAC top plates to VCM, wait 16 cycles, then fire the comparator every
// cycle and step an 8-bit trim code up on a 1 and down on a 0 (by 8 until the first reversal, then
// by 1) until it has reversed eight more times, or until cycle 127, and hold it.
// Conversions then run in 12-cycle frames of two tracking cycles and ten decisions, each decision
// registered on a falling edge, which also switches the next DAC element. Frames may start only
// at cycles 128 - 12k, so the frame grid is fixed by reset release, and the first frame is the
// first of the grid after calibration has held its code.
// The decision arrives late in the clock's high phase, so a kept submodule works out the next
// state for either decision and the decision only selects between the two.
package sar_logic_types;

    localparam logic [7:0] SETTLE_CYCLES = 8'd16;
    localparam logic [7:0] LAST_CAL_CYCLE = 8'd127;
    localparam logic [7:0] FIRST_FRAME_CYCLE = 8'd128;
    localparam logic [7:0] CODE_MAX = 8'd254;
    localparam logic [7:0] COARSE_STEP = 8'd8;
    localparam logic [3:0] FINE_REVERSALS = 4'd8;
    localparam logic [3:0] LAST_FRAME_CYCLE = 4'd11;
    // grid phase at reset release, so that the phase is 0 at cycle 128
    localparam logic [3:0] GRID_START = 4'd4;

    typedef enum logic [1:0] {
        SETTLE,
        CALIBRATE,
        START,
        CONVERT
    } mode_t;

    typedef struct packed {
        mode_t      mode;
        logic [7:0] age;
        logic [3:0] cycle;
        logic [3:0] grid;
        logic [9:1] result;
        logic       stepped;
        logic       last_up;
        logic       fine;
        logic [3:0] reversals;
        logic       sample;
        logic       cm_short;
        logic       comp_en;
        logic [8:1] down_p;
        logic [8:1] up_p;
        logic       lsb_p;
        logic       lsb_n;
        logic [6:0] trimp;
        logic [6:0] trimn;
        logic [9:0] data;
        logic       valid;
        logic       cal_done;
        logic       cal_error;
    } state_t;

endpackage

module sar_logic
    import sar_logic_types::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       sample,
    output logic       cm_short,
    output logic       comp_en,
    output logic [8:1] down_p,
    output logic [8:1] up_p,
    output logic [8:1] down_n,
    output logic [8:1] up_n,
    output logic       lsb_p,
    output logic       lsb_n,
    output logic [6:0] trimp,
    output logic [6:0] trimn,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_error
);

    state_t state;
    state_t next_one;
    state_t next_zero;

    sar_logic_next next (
        .state     (state),
        .next_one  (next_one),
        .next_zero (next_zero)
    );

    // The decision selects only the fields that follow it, which keeps its fanout near 45.
    state_t chosen;
    always_comb begin
        chosen = next_zero;
        if (decision) begin
            chosen.mode = next_one.mode;
            chosen.result[1] = next_one.result[1];
            chosen.last_up = next_one.last_up;
            chosen.fine = next_one.fine;
            chosen.reversals = next_one.reversals;
            chosen.cm_short = next_one.cm_short;
            chosen.comp_en = next_one.comp_en;
            chosen.down_p = next_one.down_p;
            chosen.up_p = next_one.up_p;
            chosen.lsb_p = next_one.lsb_p;
            chosen.lsb_n = next_one.lsb_n;
            chosen.trimp = next_one.trimp;
            chosen.trimn = next_one.trimn;
            chosen.data[0] = next_one.data[0];
            chosen.cal_done = next_one.cal_done;
            chosen.cal_error = next_one.cal_error;
        end
    end

    // reset state, code 127 with the arrays balanced
    function automatic state_t reset_state();
        state_t initial_state;
        initial_state = '0;
        initial_state.mode = SETTLE;
        initial_state.grid = GRID_START;
        initial_state.cm_short = 1'b1;
        initial_state.trimp = 7'd64;
        initial_state.trimn = 7'd64;
        return initial_state;
    endfunction

    // Registers by clock
    // The calibration registers and data keep their value for most cycles, so they take the
    // clock only in the cycles where they can change. Each group is a full state register, and
    // synthesis drops the fields that it does not pass on to state. The trim words stay on the
    // full clock, because a gate in their clock path would push the trim controls past 1.0 ns
    // after the falling edge.
    state_t running;
    state_t calibration;
    state_t loaded;

    always_comb begin
        state = running;
        state.age = calibration.age;
        state.stepped = calibration.stepped;
        state.last_up = calibration.last_up;
        state.fine = calibration.fine;
        state.reversals = calibration.reversals;
        state.cal_done = calibration.cal_done;
        state.cal_error = calibration.cal_error;
        state.data = loaded.data;
    end

    // clock enables
    // Every calibration field stands still once age has reached 128, because calibration holds
    // by cycle 127. data loads only at the falling edge that ends cycle 11 of a frame.
    logic calibration_enable;
    logic data_enable;
    assign calibration_enable = state.age != FIRST_FRAME_CYCLE;
    assign data_enable = state.mode == CONVERT && state.cycle == LAST_FRAME_CYCLE;

    // The gates work on the inverted clock, so the gated registers capture on the rising edge
    // of their gate output, at the falling edge of clk like the others.
    logic inverted_clock;
    logic calibration_clock;
    logic data_clock;
    assign inverted_clock = !clk;

    sar_logic_clock_gate calibration_gate (
        .clock   (inverted_clock),
        .enable  (calibration_enable),
        .gated   (calibration_clock)
    );

    sar_logic_clock_gate data_gate (
        .clock   (inverted_clock),
        .enable  (data_enable),
        .gated   (data_clock)
    );

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            running <= reset_state();
        else
            running <= chosen;

    always_ff @(posedge calibration_clock or negedge rst_n)
        if (!rst_n)
            calibration <= reset_state();
        else
            calibration <= chosen;

    always_ff @(posedge data_clock or negedge rst_n)
        if (!rst_n)
            loaded <= reset_state();
        else
            loaded <= chosen;

    assign sample = state.sample;
    assign cm_short = state.cm_short;
    assign comp_en = state.comp_en;
    // the N side always switches opposite to the P side
    assign down_p = state.down_p;
    assign up_p = state.up_p;
    assign down_n = state.up_p;
    assign up_n = state.down_p;
    assign lsb_p = state.lsb_p;
    assign lsb_n = state.lsb_n;
    assign trimp = state.trimp;
    assign trimn = state.trimn;
    assign data = state.data;
    assign valid = state.valid;
    assign cal_done = state.cal_done;
    assign cal_error = state.cal_error;

endmodule

// Latch-based clock gate for rising-edge registers. Synthesis maps it to the kit's
// sg13g2_lgcp_1, whose latch is open while the clock is low, so the enable must settle before
// the clock rises.
module sar_logic_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic open;

    always_latch
        if (!clock)
            open = enable;

    assign gated = clock && open;
`endif

endmodule

// both next states, a netlist of their own, so synthesis cannot pull the decision back into them
(* keep_hierarchy *)
module sar_logic_next
    import sar_logic_types::*;
(
    input  state_t state,
    output state_t next_one,
    output state_t next_zero
);

    function automatic state_t advance(state_t now, logic decision);
        state_t next;
        logic [7:0] code;
        logic       reversal;
        logic [7:0] step;
        logic [8:0] raised;
        logic [7:0] next_code;
        logic       hold;
        logic [8:1] pair;

        // trim accumulator step, on the code that the two trim words hold
        code = {1'b0, now.trimp} + 8'd127 - {1'b0, now.trimn};
        reversal = now.stepped && (decision != now.last_up);
        step = (now.fine || reversal) ? 8'd1 : COARSE_STEP;
        raised = {1'b0, code} + {1'b0, step};
        if (decision)
            next_code = (raised > {1'b0, CODE_MAX}) ? CODE_MAX : 8'(raised);
        else
            next_code = (code < step) ? 8'd0 : code - step;
        hold = (now.fine && reversal && now.reversals == FINE_REVERSALS - 4'd1) || now.age == LAST_CAL_CYCLE;

        // pair switched at this falling edge, one-hot, pair 8 first
        pair = 8'b1000_0000 >> (now.cycle - 4'd2);

        next = now;
        if (now.age != FIRST_FRAME_CYCLE)
            next.age = now.age + 8'd1;
        next.grid = (now.grid == LAST_FRAME_CYCLE) ? 4'd0 : now.grid + 4'd1;

        case (now.mode)
            SETTLE: begin
                if (now.age == SETTLE_CYCLES - 8'd1) begin
                    next.comp_en = 1'b1;
                    next.mode = CALIBRATE;
                end
            end

            // comp_en is high in this mode, so every falling edge follows a decision
            CALIBRATE: begin
                next.trimp = 7'(({1'b0, next_code} + 9'd1) >> 1);
                next.trimn = 7'd127 - next_code[7:1];
                next.stepped = 1'b1;
                next.last_up = decision;
                if (reversal) begin
                    next.fine = 1'b1;
                    if (now.fine)
                        next.reversals = now.reversals + 4'd1;
                end
                if (hold) begin
                    next.cal_done = 1'b1;
                    next.cal_error = next_code == 8'd0 || next_code == CODE_MAX;
                    next.comp_en = 1'b0;
                    next.cm_short = 1'b0;
                    next.mode = START;
                end
            end

            // idle until the next frame of the grid, at least one cycle, so cm_short opens
            // before the first tracking phase
            START: begin
                if (now.grid == 4'd0) begin
                    next.sample = 1'b1;
                    next.cycle = '0;
                    next.mode = CONVERT;
                end
            end

            CONVERT: begin
                next.cycle = (now.cycle == LAST_FRAME_CYCLE) ? 4'd0 : now.cycle + 4'd1;
                case (now.cycle)
                    4'd0: next.valid = 1'b0;
                    4'd1: begin
                        next.sample = 1'b0;
                        next.comp_en = 1'b1;
                    end
                    4'd10: begin
                        next.result = {now.result[8:1], decision};
                        next.lsb_p = decision;
                        next.lsb_n = !decision;
                    end
                    4'd11: begin
                        next.data = {now.result, decision};
                        next.valid = 1'b1;
                        next.sample = 1'b1;
                        next.comp_en = 1'b0;
                        next.down_p = '0;
                        next.up_p = '0;
                        next.lsb_p = 1'b0;
                        next.lsb_n = 1'b0;
                    end
                    default: begin
                        next.result = {now.result[8:1], decision};
                        if (decision)
                            next.down_p = now.down_p | pair;
                        else
                            next.up_p = now.up_p | pair;
                    end
                endcase
            end

            default: next.mode = SETTLE;
        endcase
        return next;
    endfunction

    assign next_one = advance(state, 1'b1);
    assign next_zero = advance(state, 1'b0);

endmodule
