// Hardened register bit: Q takes D on the rising edge of CLK, and CTRL is the stored bit at VDDH, low while ISO is high.
`timescale 1ns/1ps
module cureg_bit_1 (D, CLK, ISO, Q, CTRL);
  input D, CLK, ISO;
  output Q, CTRL;
  reg state, previous;   // no reset: the bit powers up in either level, so the state starts x

  // CLK rising from 0 or x writes D, and CLK going to x keeps the state only where D matches it,
  // as in the slice's model.
  always @(CLK) begin
    if (CLK === 1'b1 && previous !== 1'b1) state <= D;
    else if (CLK !== 1'b0 && CLK !== 1'b1 && state !== D) state <= 1'bx;
    previous = CLK;
  end

  assign Q = state;
  assign CTRL = state & !ISO;
endmodule
