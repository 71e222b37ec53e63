// Inverting C-element: Y follows !A once A and B agree, and keeps its charge while they differ.
`timescale 1ns/1ps
module cureg_celem_1 (A, B, Y);
  input A, B;
  output Y;
  trireg Y;

  assign Y = (A === B) ? !A : 1'bz;
endmodule
