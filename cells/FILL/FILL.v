// FILL functional model

`timescale 1ns / 1ps

module FILL ();
endmodule
