// ------------------------------------------------------------------------
// brulat_bist.sv  self-test controller of the Brulat macro
// ------------------------------------------------------------------------

module brulat_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic [3:0]  ra,
  output logic [3:0]  wa,
  output logic        we,
  output logic [15:0] din,
  input  logic [15:0] dout,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr,
  output logic [3:0]  fail_bit);

  // ----------------------------------------------------------------------
  // Step plan
  // ----------------------------------------------------------------------
  // Steps 0 to 47 are the checkerboard, 48 to 143 the six March C-
  // elements of 16 steps each. The last compare falls three steps after
  // the last issue, at LAST_STEP.
  localparam logic [7:0]  ISSUE_STEPS = 8'd144;
  localparam logic [7:0]  LAST_STEP   = 8'd146;
  localparam logic [15:0] EVEN_WORD   = 16'h5555;
  localparam logic [15:0] ODD_WORD    = 16'hAAAA;
  localparam logic [15:0] ZEROS       = 16'h0000;
  localparam logic [15:0] ONES        = 16'hFFFF;

  logic       running;
  logic       start_seen;
  logic [7:0] step;

  wire [3:0] segment  = step[7:4];
  wire [3:0] index    = step[3:0];
  wire [3:0] previous = index - 4'd1;
  wire [3:0] falling  = 4'd15 - index;

  // checkerboard word C(k) of this step's index and of the one below it
  wire [15:0] pattern_index    = index[0] ? ODD_WORD : EVEN_WORD;
  wire [15:0] pattern_previous = ~pattern_index;

  // ----------------------------------------------------------------------
  // Operation of the current step
  // ----------------------------------------------------------------------
  logic        op_check;
  logic [3:0]  op_read;
  logic [15:0] op_expect;
  logic        op_write;
  logic [3:0]  op_waddr;
  logic [15:0] op_wdata;

  always_comb begin
    op_check  = 1'b0;
    op_read   = 4'd0;
    op_expect = ZEROS;
    op_write  = 1'b0;
    op_waddr  = 4'd0;
    op_wdata  = ZEROS;

    if (running && step < ISSUE_STEPS) begin
      case (segment)

        // checkerboard written, each word read in the next step
        4'd0: begin
          op_check  = (index != 4'd0);
          op_read   = previous;
          op_expect = pattern_previous;
          op_write  = 1'b1;
          op_waddr  = index;
          op_wdata  = pattern_index;
        end

        // each word read while its lower neighbour takes the inverse
        4'd1: begin
          op_check  = 1'b1;
          op_read   = index;
          op_expect = pattern_index;
          op_write  = (index != 4'd0);
          op_waddr  = previous;
          op_wdata  = ~pattern_previous;
        end

        // inverse read back, word 15 inverted in the first step
        4'd2: begin
          op_check  = 1'b1;
          op_read   = index;
          op_expect = ~pattern_index;
          op_write  = (index == 4'd0);
          op_waddr  = 4'd15;
          op_wdata  = ~ODD_WORD;
        end

        // March C-: up(w0)
        4'd3: begin
          op_write  = 1'b1;
          op_waddr  = index;
          op_wdata  = ZEROS;
        end

        // up(r0,w1)
        4'd4: begin
          op_check  = 1'b1;
          op_read   = index;
          op_expect = ZEROS;
          op_write  = 1'b1;
          op_waddr  = index;
          op_wdata  = ONES;
        end

        // up(r1,w0)
        4'd5: begin
          op_check  = 1'b1;
          op_read   = index;
          op_expect = ONES;
          op_write  = 1'b1;
          op_waddr  = index;
          op_wdata  = ZEROS;
        end

        // down(r0,w1)
        4'd6: begin
          op_check  = 1'b1;
          op_read   = falling;
          op_expect = ZEROS;
          op_write  = 1'b1;
          op_waddr  = falling;
          op_wdata  = ONES;
        end

        // down(r1,w0)
        4'd7: begin
          op_check  = 1'b1;
          op_read   = falling;
          op_expect = ONES;
          op_write  = 1'b1;
          op_waddr  = falling;
          op_wdata  = ZEROS;
        end

        // up(r0)
        4'd8: begin
          op_check  = 1'b1;
          op_read   = index;
          op_expect = ZEROS;
        end

        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------
  // A run starts on a rising edge of start, so a start held high runs
  // exactly once.
  wire launch = start && !start_seen && !running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen <= 1'b0;
      running    <= 1'b0;
      step       <= 8'd0;
    end else begin
      start_seen <= start;
      if (launch) begin
        running <= 1'b1;
        step    <= 8'd0;
      end else if (running) begin
        if (step == LAST_STEP) begin
          running <= 1'b0;
          step    <= 8'd0;
        end else begin
          step <= step + 8'd1;
        end
      end
    end
  end

  // ----------------------------------------------------------------------
  // Macro pins and compare pipeline
  // ----------------------------------------------------------------------
  // RA leads the write of the same macro cycle by one clock, because the
  // macro captures RA at the rising edge and writes in the low half after
  // it. DOUT is held through precharge, so it is captured at the edge after
  // the read cycle and compared one clock later.
  logic        write_issued;
  logic [3:0]  waddr_issued;
  logic [15:0] wdata_issued;

  logic        check_issued, check_cycle, check_data;
  logic [3:0]  addr_issued,  addr_cycle,  addr_data;
  logic [15:0] expect_issued, expect_cycle, expect_data;
  logic [15:0] dout_data;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ra            <= 4'd0;
      write_issued  <= 1'b0;
      waddr_issued  <= 4'd0;
      wdata_issued  <= ZEROS;
      we            <= 1'b0;
      wa            <= 4'd0;
      din           <= ZEROS;

      check_issued  <= 1'b0;
      addr_issued   <= 4'd0;
      expect_issued <= ZEROS;
      check_cycle   <= 1'b0;
      addr_cycle    <= 4'd0;
      expect_cycle  <= ZEROS;
      check_data    <= 1'b0;
      addr_data     <= 4'd0;
      expect_data   <= ZEROS;
      dout_data     <= ZEROS;
    end else begin
      // read address now, write one clock later
      ra            <= op_read;
      write_issued  <= op_write;
      waddr_issued  <= op_waddr;
      wdata_issued  <= op_wdata;
      we            <= write_issued;
      wa            <= waddr_issued;
      din           <= wdata_issued;

      // expected word follows its read
      check_issued  <= op_check;
      addr_issued   <= op_read;
      expect_issued <= op_expect;
      check_cycle   <= check_issued;
      addr_cycle    <= addr_issued;
      expect_cycle  <= expect_issued;
      check_data    <= check_cycle;
      addr_data     <= addr_cycle;
      expect_data   <= expect_cycle;
      dout_data     <= dout;
    end
  end

  // ----------------------------------------------------------------------
  // Compare and first failure
  // ----------------------------------------------------------------------
  // Matches are tested with == and the mismatch taken in the else branch,
  // so that an unknown DOUT bit counts as a failure in simulation.
  logic       mismatch;
  logic [3:0] lowest;

  always_comb begin
    mismatch = 1'b0;
    lowest   = 4'd0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      if (dout_data[bit_index] == expect_data[bit_index]) begin
      end else begin
        mismatch = 1'b1;
        lowest   = 4'(bit_index);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
      fail_bit  <= 4'd0;
    end else if (launch) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
      fail_bit  <= 4'd0;
    end else if (running) begin
      if (check_data && mismatch && !fail) begin
        fail      <= 1'b1;
        fail_addr <= addr_data;
        fail_bit  <= lowest;
      end
      if (step == LAST_STEP) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

endmodule
