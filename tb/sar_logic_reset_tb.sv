// Reset test of sar_logic: counts output bits that are unknown once reset is asserted
`timescale 1ps / 1ps

module sar_logic_reset_tb;

    localparam int HALF_PERIOD = 4167;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
    logic       sample, cm_short, comp_en;
    logic [8:1] down_p, up_p, down_n, up_n;
    logic       lsb_p, lsb_n;
    logic [6:0] trimp, trimn;
    logic [9:0] data;
    logic       valid, cal_done, cal_error;

    sar_logic dut (.*);

    logic [63:0] outputs;
    assign outputs = {sample, cm_short, comp_en, down_p, up_p, down_n, up_n, lsb_p, lsb_n,
                      trimp, trimn, data, valid, cal_done, cal_error};

    logic [63:0] unknown = '0;
    int samples = 0;

    task automatic look();
        for (int i = 0; i < 64; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        samples++;
    endtask

    // flip-flops start unknown, then reset is asserted with the clock stopped
    initial begin
        #1000;
        rst_n = 1'b0;
        #1000;
        look();

        repeat (4) begin
            #HALF_PERIOD clk = 1'b1;
            look();
            #HALF_PERIOD clk = 1'b0;
            look();
        end

        // release on a rising edge and run calibration into conversions
        #HALF_PERIOD clk = 1'b1;
        rst_n = 1'b1;
        repeat (400) begin
            #HALF_PERIOD clk = 1'b0;
            #1 look();
            #(HALF_PERIOD - 1) clk = 1'b1;
            decision = $urandom_range(1, 0);
            #1 look();
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
