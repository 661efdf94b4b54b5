// Bit-order probe with the ports of sar_logic_cosim: one high output a cycle, status[31] first
module walking_one_cosim (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        decision,
    output wire [31:0] status,
    output wire [31:0] dac
);

    reg [63:0] walk;
    reg        started;

    assign status = walk[63:32];
    assign dac = walk[31:0];

    // The walk advances only while decision is low and rst_n high, so a bench that holds
    // decision low also proves the order of the three inputs.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk <= 64'd0;
            started <= 1'b0;
        end else if (!decision) begin
            if (!started) begin
                walk <= {1'b1, 63'd0};
                started <= 1'b1;
            end else begin
                walk <= walk >> 1;
            end
        end
    end

endmodule
