// Reset test of sar_logic: counts output bits that are unknown once reset is asserted
`timescale 1ps / 1ps

module sar_logic_reset_tb;

    localparam int HALF_PERIOD = 4167;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
    logic       recal;
    logic       trim_load;
    logic [7:0] trim_in;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;
    logic [7:0] trim_code;

    sar_logic dut (.*);

    logic [71:0] outputs;
    assign outputs = {sample, cm_short, comp_en, down_p, up_p, down_n, up_n, lsb_p, lsb_n,
                      trimp, trimn, data, valid, cal_done, cal_error, trim_code};

    logic [71:0] unknown = '0;
    int samples = 0;
    int wrong_codes = 0;

    task automatic look();
        for (int i = 0; i < 72; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        samples++;
    endtask

    // trim_code must read 127 while reset is asserted
    task automatic look_in_reset();
        look();
        if (trim_code !== 8'd127)
            wrong_codes++;
    endtask

    // Flip-flops and the retrim and load inputs start unknown, then reset is asserted with the
    // clock stopped. The inputs stay unknown while the clock runs in reset.
    initial begin
        #1000;
        rst_n = 1'b0;
        #1000;
        look_in_reset();

        repeat (4) begin
            #HALF_PERIOD clk = 1'b1;
            look_in_reset();
            #HALF_PERIOD clk = 1'b0;
            look_in_reset();
        end

        // Release on a rising edge with the inputs known, and run calibration into conversions.
        // Random requests and loads then start retrims and change the code on the way.
        #HALF_PERIOD clk = 1'b1;
        rst_n = 1'b1;
        recal = 1'b0;
        trim_load = 1'b0;
        trim_in = '0;
        repeat (400) begin
            #HALF_PERIOD clk = 1'b0;
            #1 look();
            #(HALF_PERIOD - 1) clk = 1'b1;
            decision = $urandom_range(1, 0);
            recal = $urandom_range(39, 0) == 0;
            trim_load = $urandom_range(49, 0) == 0;
            trim_in = $urandom_range(255, 0);
            #1 look();
        end

        $display("samples = %0d", samples);
        $display("trim codes other than 127 in reset = %0d", wrong_codes);
        $display("unknowns = %0d", $countones(unknown));
        if (wrong_codes != 0)
            $fatal(1, "trim_code was not 127 in reset");
        $finish(0);
    end

endmodule
