// This block sequences the SAR conversion and trims the comparator offset at power-up.
// After reset we short the DAC top plates to VCM, wait 16 cycles, then fire the comparator every
// cycle and step an 8-bit trim code up on a 1 and down on a 0 (by 8 until the first reversal, then
// by 1) until it has reversed eight more times, or until cycle 127, and hold it.
// Conversions then run in 12-cycle frames of two tracking cycles and ten decisions, each decision
// registered on a falling edge, which also switches the next DAC element. The first frame always
// starts at cycle 128, however early calibration ended, so the frame grid is fixed by reset release.
module sar_logic (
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

    localparam logic [7:0] SETTLE_CYCLES = 8'd16;
    localparam logic [7:0] LAST_CAL_CYCLE = 8'd127;
    localparam logic [7:0] FIRST_FRAME_CYCLE = 8'd128;
    localparam logic [7:0] CODE_START = 8'd127;
    localparam logic [7:0] CODE_MAX = 8'd254;
    localparam logic [7:0] COARSE_STEP = 8'd8;
    localparam logic [3:0] FINE_REVERSALS = 4'd8;
    localparam logic [3:0] LAST_FRAME_CYCLE = 4'd11;

    typedef enum logic [1:0] {
        SETTLE,
        CALIBRATE,
        START,
        CONVERT
    } mode_t;

    mode_t      mode;
    logic [7:0] age;
    logic [3:0] cycle;
    logic [9:1] result;

    logic [7:0] code;
    logic       stepped;
    logic       last_up;
    logic       fine;
    logic [3:0] reversals;

    // trim accumulator step
    logic       reversal;
    logic [7:0] step;
    logic [8:0] raised;
    logic [7:0] next_code;
    logic       hold;

    always_comb begin
        reversal = stepped && (decision != last_up);
        step = (fine || reversal) ? 8'd1 : COARSE_STEP;
        raised = {1'b0, code} + {1'b0, step};
        if (decision)
            next_code = (raised > {1'b0, CODE_MAX}) ? CODE_MAX : 8'(raised);
        else
            next_code = (code < step) ? 8'd0 : code - step;
        hold = (fine && reversal && reversals == FINE_REVERSALS - 4'd1) || age == LAST_CAL_CYCLE;
    end

    // pair switched at this falling edge, one-hot, pair 8 first
    logic [8:1] pair;
    assign pair = 8'b1000_0000 >> (cycle - 4'd2);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= SETTLE;
            age <= '0;
            cycle <= '0;
            result <= '0;
            code <= CODE_START;
            stepped <= 1'b0;
            last_up <= 1'b0;
            fine <= 1'b0;
            reversals <= '0;
            sample <= 1'b0;
            cm_short <= 1'b1;
            comp_en <= 1'b0;
            down_p <= '0;
            up_p <= '0;
            down_n <= '0;
            up_n <= '0;
            lsb_p <= 1'b0;
            lsb_n <= 1'b0;
            trimp <= 7'd64;
            trimn <= 7'd64;
            data <= '0;
            valid <= 1'b0;
            cal_done <= 1'b0;
            cal_error <= 1'b0;
        end else begin
            if (age != FIRST_FRAME_CYCLE)
                age <= age + 8'd1;

            case (mode)
                SETTLE: begin
                    if (age == SETTLE_CYCLES - 8'd1) begin
                        comp_en <= 1'b1;
                        mode <= CALIBRATE;
                    end
                end

                // comp_en is high in this mode, so every falling edge follows a decision
                CALIBRATE: begin
                    code <= next_code;
                    trimp <= 7'(({1'b0, next_code} + 9'd1) >> 1);
                    trimn <= 7'd127 - next_code[7:1];
                    stepped <= 1'b1;
                    last_up <= decision;
                    if (reversal) begin
                        fine <= 1'b1;
                        if (fine)
                            reversals <= reversals + 4'd1;
                    end
                    if (hold) begin
                        cal_done <= 1'b1;
                        cal_error <= next_code == 8'd0 || next_code == CODE_MAX;
                        comp_en <= 1'b0;
                        cm_short <= 1'b0;
                        mode <= START;
                    end
                end

                // idle until the fixed first frame, so cm_short opens before the first tracking phase
                START: begin
                    if (age == FIRST_FRAME_CYCLE) begin
                        sample <= 1'b1;
                        cycle <= '0;
                        mode <= CONVERT;
                    end
                end

                CONVERT: begin
                    cycle <= (cycle == LAST_FRAME_CYCLE) ? 4'd0 : cycle + 4'd1;
                    case (cycle)
                        4'd0: valid <= 1'b0;
                        4'd1: begin
                            sample <= 1'b0;
                            comp_en <= 1'b1;
                        end
                        4'd10: begin
                            result <= {result[8:1], decision};
                            lsb_p <= decision;
                            lsb_n <= !decision;
                        end
                        4'd11: begin
                            data <= {result, decision};
                            valid <= 1'b1;
                            sample <= 1'b1;
                            comp_en <= 1'b0;
                            down_p <= '0;
                            up_p <= '0;
                            down_n <= '0;
                            up_n <= '0;
                            lsb_p <= 1'b0;
                            lsb_n <= 1'b0;
                        end
                        default: begin
                            result <= {result[8:1], decision};
                            if (decision) begin
                                down_p <= down_p | pair;
                                up_n <= up_n | pair;
                            end else begin
                                up_p <= up_p | pair;
                                down_n <= down_n | pair;
                            end
                        end
                    endcase
                end

                default: mode <= SETTLE;
            endcase
        end
    end

endmodule
