// Reset test of the self-test: outputs known after reset with inputs unknown or toggling
`timescale 1ns/1ps

module bist_reset_tb;

  localparam real T_CLK        = 10.0;   // 100 MHz
  localparam int  N_FIRST      = 500;    // cycles checked after the first release
  localparam int  N_SECOND     = 300;    // cycles checked after the reset asserted mid-test
  localparam int  OUTPUT_BITS  = 36;

  logic        CLK = 1'b0;
  logic        RST_N, TEST_EN;
  logic        RE_I, WE_I;
  logic [3:0]  RA_I, WA_I;
  logic [15:0] D_I;
  logic [15:0] Q;
  logic        RE, WE;
  logic [3:0]  RA, WA;
  logic [15:0] D;
  logic        DONE, FAIL;
  logic [3:0]  FAIL_ADDR, FAIL_BIT;

  always #(T_CLK / 2) CLK = ~CLK;

  nailrf_bist u_bist (
      .CLK, .RST_N, .TEST_EN,
      .RE_I, .RA_I, .WE_I, .WA_I, .D_I, .Q,
      .RE, .RA, .WE, .WA, .D,
      .DONE, .FAIL, .FAIL_ADDR, .FAIL_BIT);

  int seed = 11;   // fixed seed of the toggling inputs

  // Q from the macro stays unknown throughout: no read result is ever known
  initial Q = 'x;

  // user's port: unknown in reset, then toggling at random times within each cycle
  logic user_toggling = 1'b0;

  initial begin
    {RE_I, RA_I, WE_I, WA_I, D_I} = 'x;
    wait (user_toggling);
    forever begin
      {RE_I, WE_I} = $random(seed);
      RA_I = $random(seed);
      WA_I = $random(seed);
      D_I  = $random(seed);
      #($urandom(seed) % 9000 * 1ps + 1ns);
    end
  end

  // TEST_EN: fast toggling in reset, then pulses shorter than the synchroniser, a whole March with
  // Q unknown, an abort mid-test, and more toggling after the second reset
  task automatic test_en_for(input logic level, input real ns);
    TEST_EN = level;
    #(ns * 1ns);
  endtask

  initial begin
    TEST_EN = 1'b0;
    repeat (12) test_en_for(~TEST_EN, 3.3);
    wait (user_toggling);
    test_en_for(1, 7.0);
    test_en_for(0, 13.0);
    test_en_for(1, 14.5);
    test_en_for(0, 21.0);
    test_en_for(1, 31.0);
    test_en_for(0, 40.0);
    test_en_for(1, 1800.0);    // a whole March, 166 cycles
    test_en_for(0, 60.0);
    test_en_for(1, 700.0);     // aborted inside down(r0,w1)
    test_en_for(0, 35.0);
    test_en_for(1, 1200.0);    // cut by the second reset
    forever test_en_for(~TEST_EN, 10.0 + ($urandom(seed) % 400) * 0.1);
  end

  // count unknown output bits at every CLK edge
  int unknown_bits = 0;
  int samples      = 0;
  logic checking   = 1'b0;

  function automatic int unknown_count(input logic [OUTPUT_BITS-1:0] word);
    int n = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1) n++;
    return n;
  endfunction

  always @(CLK) begin
    if (checking) begin
      unknown_bits += unknown_count({RE, RA, WE, WA, D, DONE, FAIL, FAIL_ADDR, FAIL_BIT});
      samples      += OUTPUT_BITS;
    end
  end

  // the whole March with Q unknown must complete and report its failure
  logic done_seen = 1'b0;
  logic fail_seen = 1'b0;

  always @(posedge CLK) begin
    if (DONE === 1'b1) done_seen = 1'b1;
    if (FAIL === 1'b1) fail_seen = 1'b1;
  end

  initial begin
    // reset asserted with everything unknown, released just after a CLK rise
    RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    #1ns RST_N = 1'b1;
    user_toggling = 1'b1;
    checking = 1'b1;
    $display("first release at %0.1f ns, checking %0d cycles", $realtime, N_FIRST);
    repeat (N_FIRST) @(posedge CLK);

    // reset asserted mid-cycle, in the middle of a March, and released after a CLK rise
    #3.7ns RST_N = 1'b0;
    checking = 1'b0;
    repeat (3) @(posedge CLK);
    #1ns RST_N = 1'b1;
    checking = 1'b1;
    $display("second release at %0.1f ns, checking %0d cycles", $realtime, N_SECOND);
    repeat (N_SECOND) @(posedge CLK);

    $display("done seen %b, fail seen %b (Q unknown, so a completed March fails)", done_seen, fail_seen);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

  initial begin
    #(T_CLK * 5000 * 1ns);
    $fatal(1, "bist_reset bench did not finish in 5000 cycles");
  end

endmodule
