// ------------------------------------------------------------------------
// tb_bist_reset.sv  controller outputs known after reset from unknown inputs
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bist_reset;

  localparam real PERIOD_NS = 10.0;
  localparam int  CHECKS    = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic [15:0] dout = 16'hxxxx;
  logic [3:0]  ra, wa, fail_addr, fail_bit;
  logic        we, busy, done, fail;
  logic [15:0] din;

  brulat_bist controller (
    .clk(clk), .rst_n(rst_n), .start(start),
    .ra(ra), .wa(wa), .we(we), .din(din), .dout(dout),
    .busy(busy), .done(done), .fail(fail),
    .fail_addr(fail_addr), .fail_bit(fail_bit));

  always #(PERIOD_NS / 2) clk = ~clk;

  // ----------------------------------------------------------------------
  // Unknown output bits, each counted once
  // ----------------------------------------------------------------------
  wire [35:0] outputs = {ra, wa, we, din, busy, done, fail, fail_addr, fail_bit};
  logic [35:0] unknown = '0;
  string       names [36];

  initial begin
    for (int i = 0; i < 4; i++)  names[32 + i] = $sformatf("ra[%0d]", i);
    for (int i = 0; i < 4; i++)  names[28 + i] = $sformatf("wa[%0d]", i);
    names[27] = "we";
    for (int i = 0; i < 16; i++) names[11 + i] = $sformatf("din[%0d]", i);
    names[10] = "busy";
    names[9]  = "done";
    names[8]  = "fail";
    for (int i = 0; i < 4; i++)  names[4 + i] = $sformatf("fail_addr[%0d]", i);
    for (int i = 0; i < 4; i++)  names[i] = $sformatf("fail_bit[%0d]", i);
  end

  task automatic sample (input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      for (int i = 0; i < 36; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
  endtask

  // ----------------------------------------------------------------------
  // Unknown inputs, reset, start low, then start unknown and low again
  // ----------------------------------------------------------------------
  initial begin
    repeat (5) @(posedge clk);

    #1 rst_n = 1'b0;
    sample(3);

    #1 start = 1'b0;
    rst_n = 1'b1;
    sample(CHECKS);

    start = 1'bx;
    repeat (4) @(posedge clk);
    #1 start = 1'b0;
    sample(CHECKS);

    for (int i = 35; i >= 0; i--)
      if (unknown[i]) $display("unknown after reset: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
