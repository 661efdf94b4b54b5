// Switching activity of sar_logic for the flow's power figure
`timescale 1ps / 100fs

module activity_tb;

    localparam real HALF_PERIOD = 4166.5;
    localparam int DECISION_DELAY = 3400;
    localparam int FRAMES = 64;
    localparam int FIRST_FRAME_CYCLE = 128;

    // offset before trim and mV per trim code of the comparator stand-in
    localparam real OFFSET_MV = -7.3;
    localparam real STEP_MV = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision = 1'b0;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;

    sar_logic dut (.*, .recal(1'b0), .trim_load(1'b0), .trim_in(8'd0), .trim_code());

    always #HALF_PERIOD clk = !clk;

    // comparator stand-in
    // During calibration the decision follows the trimmed offset, so the code
    // walks to the crossing and dithers there. In conversions it comes from a
    // 16-bit LFSR with a fixed seed.
    logic [15:0] lfsr = 16'hACE1;
    int          code;
    real         residue_mv;

    always @(posedge clk) begin
        if (comp_en) begin
            code = int'(trimp) + 127 - int'(trimn);
            residue_mv = OFFSET_MV + (code - 127) * STEP_MV;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            #DECISION_DELAY decision = cal_done ? lfsr[0] : residue_mv < 0.0;
        end
    end

    // results of every frame, so that a run of the netlist can be compared with the RTL
    int unsigned checksum = 0;
    int          frames_seen = 0;

    always @(posedge clk)
        if (valid) begin
            checksum = checksum * 31 + data;
            frames_seen++;
        end

    string vcd_file;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file))
            vcd_file = "activity.vcd";
        $dumpfile(vcd_file);
        $dumpvars(0, dut);

        // reset released a quarter period after a rising edge
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        repeat (FIRST_FRAME_CYCLE + 12 * FRAMES) @(negedge clk);
        if (!cal_done || cal_error || $isunknown(data) || frames_seen == 0) begin
            $display("activity run failed: cal_done %b cal_error %b data %b", cal_done, cal_error, data);
            $fatal(1);
        end
        $display("activity run: %0d frames, trimp %0d, trimn %0d, checksum %08x", frames_seen, trimp, trimn, checksum);
        $finish;
    end

endmodule
