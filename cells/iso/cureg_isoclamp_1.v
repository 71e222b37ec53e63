// Isolation clamp at VDDH: Y follows A while ISO is low, and is held low while ISO is high.
`timescale 1ns/1ps
module cureg_isoclamp_1 (A, ISO, Y);
  input A, ISO;
  output Y;

  assign Y = A & !ISO;
endmodule
