// Temporal flip-flop slice: Q and QF take D on the rising edge of CLK, and QN is its inverse.
`timescale 1ns/1ps
module cureg_tff_1 (D, CLK, Q, QN, QF);
  input D, CLK;
  output Q, QN, QF;
  reg state, previous;

  // CLK rising from 0 or x writes D, and CLK going to x keeps the state only where D matches it,
  // as in the kit's flops. The C-element's model takes the strobe through x on every load.
  always @(CLK) begin
    if (CLK === 1'b1 && previous !== 1'b1) state <= D;
    else if (CLK !== 1'b0 && CLK !== 1'b1 && state !== D) state <= 1'bx;
    previous = CLK;
  end

  assign Q = state;
  assign QN = !state;
  assign QF = state;
endmodule
