// Testbench of the routed cfgblk with one clean load and one load pulse of +load_ns.
`timescale 1ns/1ps
module cfgblk_tb;

  localparam real  SCK_HALF   = 10.0;   // ns
  localparam real  CLEAN_LOAD = 20.0;   // ns
  localparam real  SETTLE     = 20.0;   // ns
  localparam [7:0] FIRST      = 8'ha5;
  localparam [7:0] SECOND     = 8'h5b;  // bits 7:1 flip, and so does the parity

  reg        sck   = 1'b0;
  reg        sdi   = 1'b0;
  reg        load  = 1'b0;
  reg        rst_n = 1'b0;
  wire       sdo;
  wire [7:0] cfg;
  wire       parity;
  real       pulse;

  cfgblk dut (.SCK(sck), .SDI(sdi), .LOAD(load), .RST_N(rst_n), .SDO(sdo), .CFG(cfg),
              .PARITY(parity));

  // SERIAL WORD
  task shift_in(input [7:0] word);
    integer index;
    begin
      for (index = 7; index >= 0; index = index - 1) begin
        sdi = word[index];
        #(SCK_HALF) sck = 1'b1;
        #(SCK_HALF) sck = 1'b0;
      end
      $display("SHIFT = %h", word);
    end
  endtask

  // LOAD STROBE
  task strobe(input real width);
    real rise, fall;
    begin
      #(SCK_HALF) load = 1'b1;
      rise = $realtime;
      #(width) load = 1'b0;
      fall = $realtime;
      #(SETTLE);
      $display("CFG = %h PARITY = %b after LOAD of %.3f ns", cfg, parity, fall - rise);
    end
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("load_ns=%f", pulse) || pulse <= 0.0)
      $fatal(1, "cfgblk_tb: give the LOAD pulse width as +load_ns=<ns>");

    #(2 * SCK_HALF) rst_n = 1'b1;
    #(SCK_HALF);

    shift_in(FIRST);
    strobe(CLEAN_LOAD);

    shift_in(SECOND);
    strobe(pulse);

    $finish;
  end

  // WATCHDOG
  initial begin
    #5000;
    $fatal(1, "cfgblk_tb: no finish within 5 us");
  end

endmodule
