// One kit flip-flop for the power check of flow/one_flop_power.tcl
module one_flop (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;

  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
