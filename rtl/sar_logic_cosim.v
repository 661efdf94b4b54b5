// sar_logic packed for d_cosim, whose Verilator shim reads at most 32 bits a port
module sar_logic_cosim (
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

    sar_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .recal    (recal),
        .trim_load(trim_load),
        .trim_in  (trim_in),
        .sample   (status[31]),
        .cm_short (status[30]),
        .comp_en  (status[29]),
        .lsb_p    (status[28]),
        .lsb_n    (status[27]),
        .trimp    (status[26:20]),
        .trimn    (status[19:13]),
        .data     (status[12:3]),
        .valid    (status[2]),
        .cal_done (status[1]),
        .cal_error(status[0]),
        .down_p   (dac[31:24]),
        .up_p     (dac[23:16]),
        .down_n   (dac[15:8]),
        .up_n     (dac[7:0]),
        .trim_code(readout)
    );

endmodule
