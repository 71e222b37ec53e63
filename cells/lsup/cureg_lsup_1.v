// Up-shifter from VDD to VDDH: X follows A at the VDDH level.
`timescale 1ns/1ps
module cureg_lsup_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
