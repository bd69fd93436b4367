// DFF2 functional model

`timescale 1ns / 1ps

module DFF2 (CLK, D0, D1, Q0, Q1, QN0, QN1);
  input CLK;
  input D0, D1;
  output Q0, Q1;
  output QN0, QN1;
  reg IQ0, IQ1;

  always @(posedge CLK) begin
    IQ0 <= D0;
    IQ1 <= D1;
  end

  buf (Q0, IQ0);
  buf (Q1, IQ1);
  not (QN0, IQ0);
  not (QN1, IQ1);
endmodule
