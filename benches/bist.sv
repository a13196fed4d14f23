// March C- self-test around the macro model, with planted cell faults
`timescale 1ns/1ps

module bist_tb;

  localparam real T_CLK      = 10.0;   // 100 MHz
  localparam real T_LAUNCH   = 1.0;    // inputs change after CLK rise, as from a flip-flop
  localparam int  MAX_CYCLES = 300;    // a whole March is 166 cycles from TEST_EN
  localparam int  N_OPS      = 160;    // 10 operations a word over 16 words

  // cell fault kinds planted in the model's mem
  typedef enum int {NONE, STUCK_0, STUCK_1, NO_RISE, NO_FALL, COUPLE_RISE, COUPLE_FALL, UNKNOWN} fault_t;

  // clock, ports
  logic        CLK = 1'b0;
  logic        RST_N, TEST_EN;
  logic        RE_I, WE_I;
  logic [3:0]  RA_I, WA_I;
  logic [15:0] D_I;
  logic        RE, WE;
  logic [3:0]  RA, WA;
  logic [15:0] D, Q;
  logic        DONE, FAIL;
  logic [3:0]  FAIL_ADDR, FAIL_BIT;

  always #(T_CLK / 2) CLK = ~CLK;

  nailrf u_macro (.CLK, .RE, .RA, .WE, .WA, .D, .Q);

  nailrf_bist u_bist (
      .CLK, .RST_N, .TEST_EN,
      .RE_I, .RA_I, .WE_I, .WA_I, .D_I, .Q,
      .RE, .RA, .WE, .WA, .D,
      .DONE, .FAIL, .FAIL_ADDR, .FAIL_BIT);

  // planted faults, at most two at once; a coupling fault's victim is the same bit of row + 1
  fault_t     fault_kind [2];
  int         fault_row  [2];
  int         fault_bit  [2];
  logic       fault_value[2];

  // write captured at CLK rise and the word it replaces
  logic        write_now;
  int          write_row;
  logic [15:0] word_before;

  always @(posedge CLK) begin
    write_now   = WE === 1'b1;
    write_row   = WA;
    word_before = u_macro.mem[WA];
  end

  // apply the faults 1 ns after CLK fall: the write has landed and the next read is not captured yet
  always @(negedge CLK) begin
    #1;
    for (int f = 0; f < 2; f++) begin
      int r, b;
      logic was, now;
      r   = fault_row[f];
      b   = fault_bit[f];
      was = word_before[b];
      now = u_macro.mem[r][b];
      case (fault_kind[f])
        STUCK_0: u_macro.mem[r][b] = 1'b0;
        STUCK_1: u_macro.mem[r][b] = 1'b1;
        UNKNOWN: u_macro.mem[r][b] = 1'bx;
        NO_RISE: if (write_now && write_row == r && was === 1'b0 && now === 1'b1) u_macro.mem[r][b] = 1'b0;
        NO_FALL: if (write_now && write_row == r && was === 1'b1 && now === 1'b0) u_macro.mem[r][b] = 1'b1;
        COUPLE_RISE:
          if (write_now && write_row == r && was === 1'b0 && now === 1'b1) u_macro.mem[r + 1][b] = fault_value[f];
        COUPLE_FALL:
          if (write_now && write_row == r && was === 1'b1 && now === 1'b0) u_macro.mem[r + 1][b] = fault_value[f];
        default: ;
      endcase
    end
  end

  // expected March C- operations, one a cycle
  logic        march_write [N_OPS];
  logic [3:0]  march_addr  [N_OPS];
  logic [15:0] march_data  [N_OPS];

  function automatic logic [15:0] checkerboard(input int row);
    logic [15:0] w;
    for (int b = 0; b < 16; b++) w[b] = (row + b) % 2;
    return w;
  endfunction

  task automatic add_op(inout int n, input logic write, input int row, input logic inverse);
    march_write[n] = write;
    march_addr[n]  = row;
    march_data[n]  = checkerboard(row) ^ {16{inverse}};
    n++;
  endtask

  initial begin
    int n;
    n = 0;
    for (int a = 0; a < 16; a++) add_op(n, 1, a, 0);                                   // any(w0)
    for (int a = 0; a < 16; a++) begin add_op(n, 0, a, 0); add_op(n, 1, a, 1); end     // up(r0,w1)
    for (int a = 0; a < 16; a++) begin add_op(n, 0, a, 1); add_op(n, 1, a, 0); end     // up(r1,w0)
    for (int a = 15; a >= 0; a--) begin add_op(n, 0, a, 0); add_op(n, 1, a, 1); end    // down(r0,w1)
    for (int a = 15; a >= 0; a--) begin add_op(n, 0, a, 1); add_op(n, 1, a, 0); end    // down(r1,w0)
    for (int a = 0; a < 16; a++) add_op(n, 0, a, 0);                                   // any(r0)
  end

  // operations the macro captures in test mode
  int   ops_seen, ops_wrong, first_op_cycle, cycle;
  logic record_ops;

  always @(posedge CLK) begin
    cycle++;
    if (record_ops && (RE === 1'b1 || WE === 1'b1)) begin
      if (ops_seen == 0) first_op_cycle = cycle;
      if (ops_seen >= N_OPS || cycle != first_op_cycle + ops_seen ||
          RE !== !march_write[ops_seen] || WE !== march_write[ops_seen] ||
          (march_write[ops_seen] ? WA !== march_addr[ops_seen] || D !== march_data[ops_seen]
                                 : RA !== march_addr[ops_seen]))
        ops_wrong++;
      ops_seen++;
    end
  end

  int failures = 0;
  int cases = 0;
  int seed = 7;   // fixed seed of the user-port stimulus

  task automatic check(input string name, input logic ok, input string seen, input string expected);
    cases++;
    if (!ok) failures++;
    $display("case %-24s %-4s seen: %s; expected: %s", name, ok ? "ok" : "FAIL", seen, expected);
  endtask

  task automatic clear_faults();
    for (int f = 0; f < 2; f++) begin
      fault_kind[f]  = NONE;
      fault_row[f]   = 0;
      fault_bit[f]   = 0;
      fault_value[f] = 1'b0;
    end
  endtask

  task automatic plant(input int f, input fault_t kind, input int row, input int bit_index,
                       input logic value = 1'b0);
    fault_kind[f]  = kind;
    fault_row[f]   = row;
    fault_bit[f]   = bit_index;
    fault_value[f] = value;
  endtask

  // reset with TEST_EN low and the cells unknown, as at power-up; released just after a CLK rise
  task automatic reset_all();
    TEST_EN = 1'b0;
    RST_N   = 1'b0;
    for (int r = 0; r < 16; r++) u_macro.mem[r] = 'x;
    repeat (2) @(posedge CLK);
    #(T_LAUNCH) RST_N = 1'b1;
    repeat (2) @(posedge CLK);
  endtask

  // start the self-test and wait for DONE; cycles from TEST_EN to DONE, or -1
  task automatic run_march(output int cycles);
    cycles = -1;
    @(posedge CLK);
    #(T_LAUNCH) TEST_EN = 1'b1;
    for (int k = 1; k <= MAX_CYCLES; k++) begin
      @(posedge CLK);
      #(T_LAUNCH);
      if (DONE === 1'b1) begin
        cycles = k;
        break;
      end
    end
  endtask

  // one March on a set of faults, expecting a pass or the first failing address and bit
  task automatic march_case(input string name, input logic expect_fail, input int expect_addr = 0,
                            input int expect_bit = 0);
    int    cycles;
    logic  ok;
    string seen, expected;
    reset_all();
    run_march(cycles);
    ok = cycles > 0 && FAIL === expect_fail &&
         (!expect_fail || (FAIL_ADDR === expect_addr && FAIL_BIT === expect_bit));

    // status holds after DONE
    repeat (5) @(posedge CLK);
    ok = ok && DONE === 1'b1 && FAIL === expect_fail &&
         (!expect_fail || (FAIL_ADDR === expect_addr && FAIL_BIT === expect_bit));

    $sformat(seen, "done %b fail %b addr %0d bit %0d in %0d cycles", DONE, FAIL, FAIL_ADDR, FAIL_BIT, cycles);
    if (expect_fail) $sformat(expected, "fail addr %0d bit %0d", expect_addr, expect_bit);
    else expected = "pass";
    check(name, ok, seen, expected);
    TEST_EN = 1'b0;
    clear_faults();
  endtask

  // functional mode: the user's port reaches the macro unchanged, and the macro works through it
  task automatic functional_case();
    int          wrong = 0;
    int          read_wrong = 0;
    logic [15:0] words [16];
    string       seen;
    reset_all();
    for (int k = 0; k < 200; k++) begin
      @(posedge CLK);
      #(T_LAUNCH);
      {RE_I, WE_I} = $random(seed);
      RA_I = $random(seed);
      WA_I = $random(seed);
      D_I  = $random(seed);
      #(T_CLK - 2 * T_LAUNCH);
      if ({RE, RA, WE, WA, D} !== {RE_I, RA_I, WE_I, WA_I, D_I}) wrong++;
    end

    // write every word, then read each back on the next rise but one
    for (int a = 0; a < 16; a++) words[a] = $random(seed);
    for (int a = 0; a < 16; a++) begin
      @(posedge CLK);
      #(T_LAUNCH);
      {RE_I, WE_I, WA_I, D_I} = {1'b0, 1'b1, 4'(a), words[a]};
    end
    for (int a = 0; a < 16; a++) begin
      @(posedge CLK);
      #(T_LAUNCH);
      {RE_I, WE_I, RA_I} = {1'b1, 1'b0, 4'(a)};
      @(posedge CLK);
      #(T_LAUNCH);
      RE_I = 1'b0;
      @(posedge CLK);
      if (Q !== words[a]) read_wrong++;
    end
    {RE_I, WE_I} = 2'b00;
    $sformat(seen, "%0d port samples and %0d words read wrong", wrong, read_wrong);
    check("functional_mode", wrong == 0 && read_wrong == 0, seen, "0 and 0");
  endtask

  // fault-free March: exactly the March C- operations, one a cycle
  task automatic sequence_case();
    int    cycles;
    string seen;
    reset_all();
    ops_seen   = 0;
    ops_wrong  = 0;
    record_ops = 1'b1;
    run_march(cycles);
    record_ops = 1'b0;
    $sformat(seen, "%0d operations, %0d out of order or wrong, DONE after %0d cycles, fail %b",
             ops_seen, ops_wrong, cycles, FAIL);
    check("march_sequence", ops_seen == N_OPS && ops_wrong == 0 && cycles > 0 && FAIL === 1'b0,
          seen, "160 operations, 0 wrong, pass");
    TEST_EN = 1'b0;
  endtask

  // mode changes with the user's RE_I = WE_I = 1: the change-over cycle gives RE = WE = 0
  task automatic mode_case();
    logic [1:0] captured [9];
    logic       done_after_abort;
    int         cycles;
    string      seen;
    logic       ok;
    reset_all();
    {RE_I, WE_I, RA_I, WA_I, D_I} = {1'b1, 1'b1, 4'd3, 4'd9, 16'h1234};

    // TEST_EN rises after CLK rise 0: two synchroniser rises of the user's port, the change-over,
    // an idle cycle, then the first w0
    @(posedge CLK);
    #(T_LAUNCH) TEST_EN = 1'b1;
    for (int k = 0; k < 5; k++) begin
      @(posedge CLK);
      captured[k] = {RE, WE};
    end
    ok = captured[0] === 2'b11 && captured[1] === 2'b11 && captured[2] === 2'b00 &&
         captured[3] === 2'b00 && captured[4] === 2'b01;

    // abort inside up(r0,w1): the self-test's operations for two rises, the change-over, then the user
    repeat (30) @(posedge CLK);
    #(T_LAUNCH) TEST_EN = 1'b0;
    for (int k = 0; k < 4; k++) begin
      @(posedge CLK);
      captured[5 + k] = {RE, WE};
    end
    ok = ok && (captured[5] === 2'b10 || captured[5] === 2'b01) &&
         (captured[6] === 2'b10 || captured[6] === 2'b01) && captured[7] === 2'b00 &&
         captured[8] === 2'b11;
    $sformat(seen, "RE,WE at rises in: %b %b %b %b %b; out: %b %b %b %b", captured[0], captured[1],
             captured[2], captured[3], captured[4], captured[5], captured[6], captured[7], captured[8]);
    check("mode_change", ok, seen, "in: 11 11 00 00 01; out: 10|01 10|01 00 11");

    // after the abort no DONE, then a whole March passes again
    repeat (200) @(posedge CLK);
    done_after_abort = DONE;
    {RE_I, WE_I} = 2'b00;
    run_march(cycles);
    $sformat(seen, "DONE after abort %b, then fail %b after %0d cycles", done_after_abort, FAIL, cycles);
    check("restart_after_abort", done_after_abort === 1'b0 && cycles > 0 && FAIL === 1'b0, seen,
          "0, then pass");
    TEST_EN = 1'b0;
  endtask

  initial begin
    cycle = 0;
    record_ops = 1'b0;
    {RE_I, WE_I, RA_I, WA_I, D_I} = '0;
    clear_faults();

    functional_case();
    sequence_case();
    mode_case();

    // a cell's logical 0 is the checkerboard bit (row + bit) mod 2, so its stored value is that bit
    // for a w0 and its inverse for a w1; each expectation below is the first read in March order
    // that differs
    march_case("fault_free", 0);

    // (5,3) stores 0 for w0, so stuck at 0 passes every r0 and fails the first r1: up(r1,w0) at 5
    plant(0, STUCK_0, 5, 3);
    march_case("stuck_at_0", 1, 5, 3);

    // (12,8) stores 0 for w0, so stuck at 1 fails the first r0 of row 12: up(r0,w1) at 12
    plant(0, STUCK_1, 12, 8);
    march_case("stuck_at_1", 1, 12, 8);

    // (10,5) stores 1 for w0; it cannot fall, so w1 in up(r0,w1) is lost and up(r1,w0) fails at 10
    plant(0, NO_FALL, 10, 5);
    march_case("transition_no_fall", 1, 10, 5);

    // (3,12) stores 1 for w0; it cannot rise, so w0 in up(r1,w0) is lost and down(r0,w1) fails at 3
    plant(0, NO_RISE, 3, 12);
    march_case("transition_no_rise", 1, 3, 12);

    // (6,2) rises on w1 in up(r0,w1) and forces (7,2) to 0, its logical 1: r0 of row 7 next fails
    plant(0, COUPLE_RISE, 6, 2, 1'b0);
    march_case("coupling_rise_up", 1, 7, 2);

    // (11,9) falls on w0 in up(r1,w0) and forces (12,9) to 1, its logical 0: r1 of row 12 next fails
    plant(0, COUPLE_FALL, 11, 9, 1'b1);
    march_case("coupling_fall_up", 1, 12, 9);

    // (9,13) and (9,3) both store 0 for w0 and are stuck at 0: both fail r1 of row 9, lowest reported
    plant(0, STUCK_0, 9, 13);
    plant(1, STUCK_0, 9, 3);
    march_case("two_bits_lowest", 1, 9, 3);

    // no-fall (10,5) first fails in up(r1,w0); no-rise (3,12) fails last, in any(r0): the first is kept
    plant(0, NO_RISE, 3, 12);
    plant(1, NO_FALL, 10, 5);
    march_case("first_failure_kept", 1, 10, 5);

    // an unknown read is a failure: (14,0) reads X from its first read, up(r0,w1) at 14
    plant(0, UNKNOWN, 14, 0);
    march_case("unknown_read", 1, 14, 0);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // the whole bench is a few thousand cycles; stop a hung run as a failure
  initial begin
    #(T_CLK * 20000);
    $fatal(1, "bist bench did not finish in 20000 cycles");
  end

endmodule
