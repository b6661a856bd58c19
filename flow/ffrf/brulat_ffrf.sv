// ------------------------------------------------------------------------
// brulat_ffrf.sv  flip-flop register file for area comparison
// ------------------------------------------------------------------------

module brulat_ffrf (
  input  logic        RCLK,
  input  logic [3:0]  RA,
  output logic [15:0] DOUT,
  input  logic        WCLK,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] DIN);

  logic [15:0] words [16];
  logic [3:0]  read_address;

  // ----------------------------------------------------------------------
  // Write port
  // ----------------------------------------------------------------------
  always_ff @(posedge WCLK)
    for (int w = 0; w < 16; w++)
      if (WE && WA == 4'(w))
        words[w] <= DIN;

  // ----------------------------------------------------------------------
  // Read port
  // ----------------------------------------------------------------------
  always_ff @(posedge RCLK)
    read_address <= RA;

  assign DOUT = words[read_address];

endmodule
