// =====================================================================
// flops8.v : eight sg13g2 flip-flops on one clock, power test
// =====================================================================

module flops8 (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output [7:0] q;

  sg13g2_dfrbpq_1 r0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[0]));
  sg13g2_dfrbpq_1 r1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[1]));
  sg13g2_dfrbpq_1 r2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[2]));
  sg13g2_dfrbpq_1 r3 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[3]));
  sg13g2_dfrbpq_1 r4 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[4]));
  sg13g2_dfrbpq_1 r5 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[5]));
  sg13g2_dfrbpq_1 r6 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[6]));
  sg13g2_dfrbpq_1 r7 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q[7]));
endmodule
