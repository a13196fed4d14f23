// model X cases: a test bench for tests/test_model.py
`timescale 1ns/1ps
module model_x;
  logic CLK = 0, RE = 0, WE = 0;
  logic [3:0] RA = 0, WA = 0;
  logic [15:0] D = 0, Q;
  nailrf #(.I_ONE(0.01)) u_macro (.*);

  // one cycle of 10 ns; Q printed just before CLK falls
  task automatic cycle(input logic re, input logic [3:0] ra, input logic we,
                       input logic [3:0] wa, input logic [15:0] d, input string name);
    RE = re; RA = ra; WE = we; WA = wa; D = d;
    #5 CLK = 1;
    #4.9 $display("%s = %b", name, Q);
    #0.1 CLK = 0;
  endtask

  initial begin
    #5;
    cycle(0, 0, 1, 3, 16'h1234, "write");
    cycle(1, 3, 0, 0, 16'h0000, "read_3");
    cycle(1, 3, 1, 3, 16'hffff, "read_written_row");
    cycle(1, 3, 0, 0, 16'h0000, "read_after_write");
    cycle(1'bx, 3, 0, 0, 16'h0000, "unknown_re");
    cycle(0, 0, 1, 4'b00x1, 16'h00ff, "unknown_wa");
    cycle(1, 3, 0, 0, 16'h0000, "read_3_after_unknown_wa");

    // CLK held high: the leaking column droops a held 0 past the margin
    for (int r = 0; r < 16; r++) u_macro.mem[r] = 16'hffff;
    u_macro.mem[2] = 16'h00ff;
    RE = 1; RA = 2;
    #5 CLK = 1;
    #4.9 $display("held_early = %b", Q);
    #400 $display("held_late = %b", Q);
    $display("t_access = %.4f", u_macro.t_access);
    $finish;
  end
endmodule
