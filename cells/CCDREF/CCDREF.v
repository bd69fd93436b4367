// CCDREF functional model

`timescale 1ns / 1ps

// VREF is an analog bias, so the model leaves it undriven
module CCDREF (VREF);
  output VREF;
endmodule
