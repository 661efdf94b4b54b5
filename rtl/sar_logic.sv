// This block sequences the SAR conversion and trims the comparator offset.
// After reset we short the DAC top plates to VCM, wait 16 cycles, then fire the comparator every
// cycle and step an 8-bit trim code up on a 1 and down on a 0 (by 8 until the first reversal, then
// by 1) until it has reversed eight more times, or until cycle 127, and hold it. A retrim on
// request runs the same sequence from the held code with single steps only.
// Conversions run in 12-cycle frames of two tracking cycles and ten decisions, each decision
// registered on a falling edge, which also switches the next DAC element. A frame counter runs
// freely from reset release, so frames keep to one grid (first frame at cycle 128 - 12k) through
// calibration and every retrim.
// The decision arrives late in the clock's high phase, so a kept submodule works out the next
// state for either decision and the decision only selects between the two. Registers that
// stand still for most cycles take the clock through kit clock gates.
package sar_logic_types;

    localparam logic [7:0] SETTLE_CYCLES = 8'd16;
    localparam logic [7:0] LAST_CAL_CYCLE = 8'd127;
    localparam logic [7:0] FIRST_FRAME_CYCLE = 8'd128;
    localparam logic [7:0] CODE_MAX = 8'd254;
    localparam logic [7:0] COARSE_STEP = 8'd8;
    localparam logic [3:0] FINE_REVERSALS = 4'd8;
    localparam logic [3:0] LAST_FRAME_CYCLE = 4'd11;
    // frame cycle at reset release, so that a frame starts at cycle 128
    localparam logic [3:0] CYCLE_AT_RELEASE = 4'd3;

    typedef enum logic [1:0] {
        SETTLE,
        CALIBRATE,
        START,
        CONVERT
    } mode_t;

    typedef struct packed {
        // sequence and frame grid
        mode_t      mode;
        logic [3:0] cycle;

        // conversion, changing every cycle of a frame
        logic       sample;
        logic       cm_short;
        logic       comp_en;
        logic [8:1] down_p;
        logic [8:1] up_p;
        logic       lsb_p;
        logic       lsb_n;

        // retrim request
        logic       recal_seen;
        logic       retrim_due;

        // calibration, static while the code is held
        logic [7:0] age;
        logic       stepped;
        logic       last_up;
        logic       fine;
        logic [3:0] reversals;
        logic       cal_done;
        logic       cal_error;

        // trim words, static while the code is held
        logic [6:0] trimp;
        logic [6:0] trimn;

        // result, loaded once a frame
        logic [9:0] data;
        logic       valid;
    } state_t;

endpackage

module sar_logic
    import sar_logic_types::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       recal,
    input  logic       trim_load,
    input  logic [7:0] trim_in,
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
    output logic       cal_error,
    output logic [7:0] trim_code
);

    state_t state;
    state_t next_one;
    state_t next_zero;

    sar_logic_next next (
        .state     (state),
        .recal     (recal),
        .trim_load (trim_load),
        .trim_in   (trim_in),
        .next_one  (next_one),
        .next_zero (next_zero)
    );

    // The decision selects only the fields that follow it, which keeps its fanout near 45.
    state_t chosen;
    always_comb begin
        chosen = next_zero;
        if (decision) begin
            chosen.mode = next_one.mode;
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

    function automatic state_t reset_state();
        state_t initial_state;
        initial_state = '0;
        initial_state.mode = SETTLE;
        initial_state.cycle = CYCLE_AT_RELEASE;
        initial_state.cm_short = 1'b1;
        // code 127, the arrays balanced
        initial_state.trimp = 7'd64;
        initial_state.trimn = 7'd64;
        return initial_state;
    endfunction

    // register groups
    // Each group is a whole state register clocked on its own, and synthesis drops the fields
    // that it does not pass on to state.
    state_t running;
    state_t calibration;
    logic [6:0] trimp_word;
    logic [6:0] trimn_word;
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
        state.trimp = trimp_word;
        state.trimn = trimn_word;
        state.data = loaded.data;
        state.valid = loaded.valid;
    end

    // clock enables
    // A gate latches its enable while clk is high, so the enables come from registers and the
    // system inputs, never from the late decision. The calibration fields change while age
    // runs and at the edge that starts a retrim, where age is still 128. The trim words change
    // in calibration and at a test load. data loads at the end of a frame, and valid changes
    // there and in the cycle after it.
    logic retrim_start;
    logic calibration_enable;
    logic trim_enable;
    logic data_enable;
    assign retrim_start = (state.retrim_due || (recal && !state.recal_seen))
        && (state.mode == START || state.cycle == LAST_FRAME_CYCLE);
    assign calibration_enable = state.age != FIRST_FRAME_CYCLE || retrim_start;
    assign trim_enable = state.mode == CALIBRATE || trim_load;
    assign data_enable = state.cycle == 4'd0 || (state.mode == CONVERT && state.cycle == LAST_FRAME_CYCLE);

`ifdef SYNTHESIS
    // The gates work on the inverted clock, so the gated registers capture on the rising edge
    // of their gate output, at the falling edge of clk like the others. Each trim word has a
    // gate of its own, so that no buffer follows either gate.
    logic inverted_clock;
    logic calibration_clock;
    logic trimp_clock;
    logic trimn_clock;
    logic data_clock;
    assign inverted_clock = !clk;

    sar_logic_clock_gate calibration_gate (
        .clock  (inverted_clock),
        .enable (calibration_enable),
        .gated  (calibration_clock)
    );

    sar_logic_clock_gate trimp_gate (
        .clock  (inverted_clock),
        .enable (trim_enable),
        .gated  (trimp_clock)
    );

    sar_logic_clock_gate trimn_gate (
        .clock  (inverted_clock),
        .enable (trim_enable),
        .gated  (trimn_clock)
    );

    sar_logic_clock_gate data_gate (
        .clock  (inverted_clock),
        .enable (data_enable),
        .gated  (data_clock)
    );

`endif

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            running <= reset_state();
        else
            running <= chosen;

`ifdef SYNTHESIS
    always_ff @(posedge calibration_clock or negedge rst_n)
        if (!rst_n)
            calibration <= reset_state();
        else
            calibration <= chosen;

    always_ff @(posedge trimp_clock or negedge rst_n)
        if (!rst_n)
            trimp_word <= 7'd64;
        else
            trimp_word <= chosen.trimp;

    always_ff @(posedge trimn_clock or negedge rst_n)
        if (!rst_n)
            trimn_word <= 7'd64;
        else
            trimn_word <= chosen.trimn;

    always_ff @(posedge data_clock or negedge rst_n)
        if (!rst_n)
            loaded <= reset_state();
        else
            loaded <= chosen;
`else
    // Simulators take the gates as clock enables. A gate in the Verilator model makes recal and
    // trim_load clock logic, and Verilator then lists them ahead of decision among the model's
    // inputs, which d_cosim connects by position.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            calibration <= reset_state();
            trimp_word <= 7'd64;
            trimn_word <= 7'd64;
            loaded <= reset_state();
        end else begin
            if (calibration_enable)
                calibration <= chosen;
            if (trim_enable) begin
                trimp_word <= chosen.trimp;
                trimn_word <= chosen.trimn;
            end
            if (data_enable)
                loaded <= chosen;
        end
`endif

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

    // trimp + 127 - trimn: trimp is code >> 1 or one more, so the sum needs no adder
    assign trim_code = {~state.trimn, state.trimp[0] ~^ state.trimn[0]};

endmodule

`ifdef SYNTHESIS
// The kit's latch-based clock gate for rising-edge registers. Its latch is open while the clock
// is low, so the enable must settle before the clock rises.
module sar_logic_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    sg13g2_lgcp_1 kit_gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated)
    );

endmodule
`endif

// both next states, a netlist of their own, so synthesis cannot pull the decision back into them
(* keep_hierarchy *)
module sar_logic_next
    import sar_logic_types::*;
(
    input  state_t     state,
    input  logic       recal,
    input  logic       trim_load,
    input  logic [7:0] trim_in,
    output state_t     next_one,
    output state_t     next_zero
);

    // trim words of a code, one unit on one side a code step
    function automatic logic [13:0] trim_words(logic [7:0] code);
        return {7'(({1'b0, code} + 9'd1) >> 1), 7'd127 - code[7:1]};
    endfunction

    // The inputs are arguments, not names from the module, because a simulator may leave a
    // continuous assignment out of date when only a name read inside the function changes.
    function automatic state_t advance(state_t now, logic decision, logic recal_now, logic load_now,
                                       logic [7:0] code_in);
        state_t next;
        logic [7:0] code;
        logic       reversal;
        logic [7:0] step;
        logic [8:0] raised;
        logic [7:0] next_code;
        logic       hold;
        logic [8:1] pair;
        logic       held;
        logic       request;
        logic       retrim;
        logic [7:0] loaded;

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

        // A retrim is asked for by a rise of recal while the code is held. It starts at the end
        // of the frame, or at once while we wait for the grid.
        held = now.mode == START || now.mode == CONVERT;
        request = held && recal_now && !now.recal_seen;
        retrim = held && (now.retrim_due || request) && (now.mode == START || now.cycle == LAST_FRAME_CYCLE);
        loaded = (code_in > CODE_MAX) ? CODE_MAX : code_in;

        next = now;
        next.recal_seen = recal_now;
        if (now.age != FIRST_FRAME_CYCLE)
            next.age = now.age + 8'd1;
        next.cycle = (now.cycle == LAST_FRAME_CYCLE) ? 4'd0 : now.cycle + 4'd1;

        case (now.mode)
            // valid of the frame that a retrim ended falls here
            SETTLE: begin
                next.valid = 1'b0;
                if (now.age == SETTLE_CYCLES - 8'd1) begin
                    next.comp_en = 1'b1;
                    next.mode = CALIBRATE;
                end
            end

            // comp_en is high in this mode, so every falling edge follows a decision
            CALIBRATE: begin
                {next.trimp, next.trimn} = trim_words(next_code);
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
                if (now.cycle == LAST_FRAME_CYCLE) begin
                    next.sample = 1'b1;
                    next.mode = CONVERT;
                end
            end

            CONVERT: begin
                case (now.cycle)
                    4'd0: next.valid = 1'b0;
                    4'd1: begin
                        next.sample = 1'b0;
                        next.comp_en = 1'b1;
                    end
                    4'd10: begin
                        next.lsb_p = decision;
                        next.lsb_n = !decision;
                    end
                    // the pair and lsb controls hold D9 to D1
                    4'd11: begin
                        next.data = {now.down_p, now.lsb_p, decision};
                        next.valid = 1'b1;
                        next.sample = 1'b1;
                        next.comp_en = 1'b0;
                        next.down_p = '0;
                        next.up_p = '0;
                        next.lsb_p = 1'b0;
                        next.lsb_n = 1'b0;
                    end
                    default: begin
                        if (decision)
                            next.down_p = now.down_p | pair;
                        else
                            next.up_p = now.up_p | pair;
                    end
                endcase
            end

            default: next.mode = SETTLE;
        endcase

        // test load of the held code
        if (held && load_now)
            {next.trimp, next.trimn} = trim_words(loaded);

        // Retrim: top plates back to VCM and the age timer restarted, as after reset. The frame
        // that just ended still delivers its data with valid. The fine flag is set, because the
        // held code is already close to the offset.
        next.retrim_due = (now.retrim_due || request) && !retrim;
        if (retrim) begin
            next.mode = SETTLE;
            next.age = '0;
            next.sample = 1'b0;
            next.cm_short = 1'b1;
            next.cal_done = 1'b0;
            next.cal_error = 1'b0;
            next.stepped = 1'b0;
            next.fine = 1'b1;
            next.reversals = '0;
        end
        return next;
    endfunction

    assign next_one = advance(state, 1'b1, recal, trim_load, trim_in);
    assign next_zero = advance(state, 1'b0, recal, trim_load, trim_in);

endmodule
