// nailrf March C- self-test
`timescale 1ns/1ps

module nailrf_bist (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic        RE_I,
    input  logic [3:0]  RA_I,
    input  logic        WE_I,
    input  logic [3:0]  WA_I,
    input  logic [15:0] D_I,
    input  logic [15:0] Q,
    output logic        RE,
    output logic [3:0]  RA,
    output logic        WE,
    output logic [3:0]  WA,
    output logic [15:0] D,
    output logic        DONE,
    output logic        FAIL,
    output logic [3:0]  FAIL_ADDR,
    output logic [3:0]  FAIL_BIT
);

  // March C- elements, in order
  typedef enum logic [2:0] {
    W0_ANY  = 3'd0,   // any(w0)
    R0W1_UP = 3'd1,   // up(r0,w1)
    R1W0_UP = 3'd2,   // up(r1,w0)
    R0W1_DN = 3'd3,   // down(r0,w1)
    R1W0_DN = 3'd4,   // down(r1,w0)
    R0_ANY  = 3'd5    // any(r0)
  } element_t;

  // TEST_EN synchroniser and mode
  logic test_meta, test_sync, test_last;
  logic user_mode, test_mode, start;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
      test_last <= 1'b0;
    end else begin
      test_meta <= TEST_EN;
      test_sync <= test_meta;
      test_last <= test_sync;
    end

  // a cycle in neither mode is the change-over, with RE = WE = 0
  always_comb begin
    user_mode = !test_sync && !test_last;
    test_mode = test_sync && test_last;
    start     = test_sync && !test_last;
  end

  // sequencer state
  element_t   element;
  logic [3:0] addr;
  logic       second;
  logic       running;

  // decode of the present step
  logic       two_ops, descending, next_descending;
  logic       op_read, op_write, op_inverse;
  logic       last_addr, last_op;

  always_comb begin
    two_ops         = element == R0W1_UP || element == R1W0_UP ||
                      element == R0W1_DN || element == R1W0_DN;
    descending      = element == R0W1_DN || element == R1W0_DN;
    next_descending = element == R1W0_UP || element == R0W1_DN;
    op_read         = element != W0_ANY && !second;
    op_write        = element == W0_ANY || second;

    // r1 reads and w1 writes use the inverse background
    if (second)
      op_inverse = element == R0W1_UP || element == R0W1_DN;
    else
      op_inverse = element == R1W0_UP || element == R1W0_DN;

    last_addr = descending ? addr == 4'd0 : addr == 4'd15;
    last_op   = element == R0_ANY && last_addr;
  end

  // step through the elements, one macro operation a cycle
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      running <= 1'b0;
      element <= W0_ANY;
      addr    <= 4'd0;
      second  <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      element <= W0_ANY;
      addr    <= 4'd0;
      second  <= 1'b0;
    end else if (!test_mode) begin
      running <= 1'b0;
    end else if (running) begin
      if (two_ops && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        if (!last_addr) begin
          addr <= descending ? addr - 4'd1 : addr + 4'd1;
        end else if (last_op) begin
          running <= 1'b0;
        end else begin
          element <= element_t'(element + 3'd1);
          addr    <= next_descending ? 4'd15 : 4'd0;
        end
      end
    end

  // operation register, launched to the macro at CLK rise
  logic        op_re, op_we, op_last;
  logic [3:0]  op_addr;
  logic [15:0] op_data;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      op_re   <= 1'b0;
      op_we   <= 1'b0;
      op_last <= 1'b0;
      op_addr <= 4'd0;
      op_data <= 16'd0;
    end else begin
      op_re   <= running && op_read;
      op_we   <= running && op_write;
      op_last <= running && last_op;
      op_addr <= addr;
      // checkerboard background: neighbouring rows and neighbouring columns hold opposite data
      op_data <= (addr[0] ? 16'h5555 : 16'hAAAA) ^ {16{op_inverse}};
    end

  // port mux, no register on the user's path
  always_comb begin
    if (user_mode) begin
      RE = RE_I;
      RA = RA_I;
      WE = WE_I;
      WA = WA_I;
      D  = D_I;
    end else begin
      RE = test_mode && op_re;
      RA = op_addr;
      WE = test_mode && op_we;
      WA = op_addr;
      D  = op_data;
    end
  end

  // read in flight: the macro captured it at this rise and gives Q in this CLK-high phase
  logic        check_valid, check_last;
  logic [3:0]  check_addr;
  logic [15:0] check_data;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      check_valid <= 1'b0;
      check_last  <= 1'b0;
      check_addr  <= 4'd0;
      check_data  <= 16'd0;
    end else begin
      check_valid <= test_mode && op_re;
      check_last  <= test_mode && op_last;
      check_addr  <= op_addr;
      check_data  <= op_data;
    end

  // compare Q at the next rise; a bit is good only on an exact match, so unknown is a failure
  logic [15:0] bit_good;
  logic [3:0]  lowest_bad;

  always_comb begin
    for (int b = 0; b < 16; b++)
      if (Q[b] == check_data[b])
        bit_good[b] = 1'b1;
      else
        bit_good[b] = 1'b0;

    lowest_bad = 4'd0;
    for (int b = 15; b >= 0; b--)
      if (!bit_good[b])
        lowest_bad = 4'(b);
  end

  // status: the first failing read is kept until the next start
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      DONE      <= 1'b0;
      FAIL      <= 1'b0;
      FAIL_ADDR <= 4'd0;
      FAIL_BIT  <= 4'd0;
    end else if (start) begin
      DONE      <= 1'b0;
      FAIL      <= 1'b0;
      FAIL_ADDR <= 4'd0;
      FAIL_BIT  <= 4'd0;
    end else if (check_valid) begin
      if (!FAIL && bit_good != 16'hFFFF) begin
        FAIL      <= 1'b1;
        FAIL_ADDR <= check_addr;
        FAIL_BIT  <= lowest_bad;
      end
      if (check_last)
        DONE <= 1'b1;
    end

endmodule
