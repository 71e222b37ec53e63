// Non-inverting delay element: Y follows A one t-delta later.
`timescale 1ns/1ps
module cureg_tdly_1 (A, Y);
  input A;
  output Y;

  buf (Y, A);
endmodule
