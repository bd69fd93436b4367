// CCDOR8 functional model

`timescale 1ns / 1ps

module CCDOR8 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, VREF, Y);
  input A0, A1, A2, A3, A4, A5, A6, A7;
  input CLK;
  input VREF;
  output Y;

  // VREF biases the keeper and takes no part in the function
  assign Y = !CLK | (A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7);
endmodule
