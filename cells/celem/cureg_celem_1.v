// Inverting C-element: Y is !A while A and B agree, and floats while they differ.
`timescale 1ns/1ps
module cureg_celem_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = (A === B) ? !A : 1'bz;
endmodule
