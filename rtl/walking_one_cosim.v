// Bit-order probe with the ports of sar_logic_cosim: one high output a cycle, status[31] first
module walking_one_cosim (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        decision,
    input  wire        recal,
    input  wire        trim_load,
    input  wire [7:0]  trim_in,
    output wire [31:0] status,
    output wire [31:0] dac,
    output wire [7:0]  readout
);

    reg [71:0] walk;
    reg        started;
    reg [1:0]  slot;

    assign status = walk[71:40];
    assign dac = walk[39:8];
    assign readout = walk[7:0];

    // Each of recal, trim_load and trim_in[7:0] follows its own pattern over four cycles, none
    // of them all low (decision) or all high (rst_n), and the walk advances only while every
    // input matches. A swap of any two inputs therefore stops the walk.
    reg [9:0] expected;
    always @(*)
        case (slot)
            2'd0: expected = 10'b10_0010_0110;
            2'd1: expected = 10'b01_0011_0011;
            2'd2: expected = 10'b00_1001_1011;
            default: expected = 10'b00_0100_1101;
        endcase

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk <= 72'd0;
            started <= 1'b0;
            slot <= 2'd0;
        end else begin
            slot <= slot + 2'd1;
            if (!decision && {recal, trim_load, trim_in} == expected) begin
                if (!started) begin
                    walk <= {1'b1, 71'd0};
                    started <= 1'b1;
                end else begin
                    walk <= walk >> 1;
                end
            end
        end
    end

endmodule
