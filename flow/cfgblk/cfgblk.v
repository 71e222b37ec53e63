// Serial configuration port whose load strobe passes a t-delta glitch filter.
module cfgblk (
  input  wire       SCK,
  input  wire       SDI,
  input  wire       LOAD,
  input  wire       RST_N,
  output wire       SDO,
  output reg  [7:0] CFG,
  output wire       PARITY
);

  // SHIFT REGISTER
  reg [7:0] shift;

  always @(posedge SCK or negedge RST_N)
    if (!RST_N) shift <= 8'd0;
    else        shift <= {shift[6:0], SDI};

  assign SDO = shift[7];

  // LOAD FILTER
  // The C-element drives strobe_n only while LOAD and its delayed copy agree, so a LOAD pulse
  // shorter than t-delta never reaches the strobe. In between, for at most a pulse width and
  // t-delta, strobe_n keeps its charge. The kit's keeper is left out because the C-element can't
  // overturn it within 1.2 t-delta. The delayed copy drives A, the faster of the two inputs.
  wire load_late, strobe_n, strobe;

  cureg_tdly_1  u_filter_delay (.A(LOAD), .Y(load_late));
  cureg_celem_1 u_filter_celem (.A(load_late), .B(LOAD), .Y(strobe_n));
  sg13g2_inv_1  u_filter_inv   (.A(strobe_n), .Y(strobe));

  // HOLDING REGISTER
  always @(posedge strobe or negedge RST_N)
    if (!RST_N) CFG <= 8'd0;
    else        CFG <= shift;

  // STATUS FLAG
  // The host compares PARITY with the parity of the word it sent. The slice has no reset, so
  // PARITY is unknown until the first load.
  cureg_tff_1 u_status (.D(^shift), .CLK(strobe), .Q(PARITY), .QN(), .QF());

endmodule
