// ------------------------------------------------------------------------
// tb_bist.sv  self-test controller around the macro model
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bist;

  // ----------------------------------------------------------------------
  // Run settings
  // ----------------------------------------------------------------------
  real    period_ns = 10.0;
  real    vdd       = 1.8;
  integer speed     = 1;
  integer limit     = 400;

  // RA, WA, WE and DIN reach the macro this long after the clock edge,
  // as from a system flop.
  localparam real LAUNCH_NS = 0.5;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [3:0]  ra, wa, fail_addr, fail_bit;
  logic        we, busy, done, fail;
  logic [15:0] din, dout;
  logic [3:0]  ra_pin, wa_pin;
  logic        we_pin;
  logic [15:0] din_pin;

  // ----------------------------------------------------------------------
  // Controller and macro
  // ----------------------------------------------------------------------
  brulat_bist controller (
    .clk(clk), .rst_n(rst_n), .start(start),
    .ra(ra), .wa(wa), .we(we), .din(din), .dout(dout),
    .busy(busy), .done(done), .fail(fail),
    .fail_addr(fail_addr), .fail_bit(fail_bit));

  assign #(LAUNCH_NS) ra_pin  = ra;
  assign #(LAUNCH_NS) wa_pin  = wa;
  assign #(LAUNCH_NS) we_pin  = we;
  assign #(LAUNCH_NS) din_pin = din;

  brulat macro (
    .VDD(vdd), .VSS(0.0),
    .RCLK(clk), .RA(ra_pin), .DOUT(dout),
    .WCLK(~clk), .WE(we_pin), .WA(wa_pin), .DIN(din_pin),
    .SPEED(speed[0]));

  // ----------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------
  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("speed=%d", speed));
    void'($value$plusargs("limit=%d", limit));
    #(period_ns);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // ----------------------------------------------------------------------
  // Reset, two runs and their results
  // ----------------------------------------------------------------------
  // The first run starts from a one-clock pulse. The second starts with
  // start held high, and must clear the first run's result and repeat it.
  integer cycles;

  task automatic wait_done (input int run);
    cycles = 0;
    while ((busy !== 1'b0 || done !== 1'b1 || cycles < 2) && cycles < limit) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (busy === 1'b0 && done === 1'b1)
      $display("bist result: run %0d done %0b fail %0b fail_addr %0d fail_bit %0d cycles %0d",
               run, done, fail, fail_addr, fail_bit, cycles);
    else
      $display("bist result: timeout in run %0d after %0d cycles", run, cycles);
  endtask

  // Reset is asserted before the first edge, so RA is known when the macro
  // first captures it.
  initial begin
    rst_n = 1'b1;
    #(LAUNCH_NS) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(LAUNCH_NS) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    #(LAUNCH_NS) start = 1'b1;
    @(posedge clk);
    #(LAUNCH_NS) start = 1'b0;
    wait_done(1);

    repeat (2) @(posedge clk);
    #(LAUNCH_NS) start = 1'b1;
    @(posedge clk);
    #(LAUNCH_NS);
    if (busy !== 1'b1 || done !== 1'b0 || fail !== 1'b0)
      $display("bist result: run 2 left busy %b done %b fail %b after its start", busy, done, fail);
    wait_done(2);
    $finish;
  end

endmodule
