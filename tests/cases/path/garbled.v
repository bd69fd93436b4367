// Central-five block with a connection that lacks its comma

module central_five (clk, d, hit_lo_n, hit_hi_n);
  input clk;
  input [15:0] d;
  wire [15:0] qn;

  DFF2 launch0 (.CLK(clk), .D0(d[0]) .D1(d[1]), .QN0(qn[0]), .QN1(qn[1]));
endmodule
