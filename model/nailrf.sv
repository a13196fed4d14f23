// nailrf: real-number model of the 16 x 16 register file
`timescale 1ns/1ps

module nailrf #(
  // BEGIN typical: tt, 1.8 V, 27 C, written by benches/model.py from model/params/tt.svh
  parameter real VDD       = 1.8,         // V
  parameter real V_PRE     = 1.1006,      // V, RBL as evaluation starts, the margin bench's lower level
  parameter real V_TRIP    = 0.9509,      // V, RBL where y crosses VDD/2
  parameter real V_REL     = 0.459906,    // V, RBL where RVG is released
  parameter real C_BL      = 75.6071,     // fF, RBL with its cells and sense
  parameter real C_VG      = 20.2063,     // fF, RVG with its cells and clamp
  parameter real I_CELL    = 87.7844,     // uA, read stack, harmonic mean over V_PRE to V_TRIP
  parameter real V_EQ      = 0.013789,    // V, RBL's fall as u joins it after the hand-over, a held 0
  parameter real V_MID     = 0.000307186, // V, RBL's rise from each other cell storing 1, its stack's midpoint
  parameter real I_IDLE    = 1.98354e-05, // uA, out of RBL in evaluation, every cell storing 0, no word line
  parameter real I_SEL     = -2.50836e-06,// uA, added by the read cell storing 0, its stack half on
  parameter real I_ONE     = 2.10635e-06, // uA, added by each other cell storing 1; below 0 leaks up
  parameter real T_WL      = 0.0382937,   // ns, RWL 50% to the cell current's equivalent step
  parameter real T_SENSE   = 0.57294,     // ns, RBL at V_TRIP to X 50%, the sense into dout
  parameter real T_DOUT    = 0.11722,     // ns, X 50% to Q 50%, dout into a flip-flop input
  parameter real T_CLK_RWL = 1.08678      // ns, CLK 50% to RWL 50%
  // END typical
) (
  input  logic        CLK, RE,
  input  logic [3:0]  RA,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  // Units: fF * V / uA = ns, and uA * ns / fF = V.

  // bitline noise margin
  real margin    = V_PRE - V_TRIP;

  // discharge of RBL from V_PRE to V_TRIP by the cell
  real t_bitline = C_BL * margin / I_CELL;

  // access, RWL 50% to Q 50%
  real t_access  = T_WL
                 + t_bitline
                 + T_SENSE
                 + T_DOUT;

  // charge sharing of RBL with RVG once RVG is released
  real v_shared  = V_REL * C_BL / (C_BL + C_VG);
  real swing     = V_PRE - v_shared;

  // stored words: index = row, bit = column
  logic [15:0] mem [0:15];

  // write captured at CLK rise, landing as WWL falls
  logic        w_pending = 1'b0;
  logic        w_enable;
  logic [3:0]  w_addr;
  logic [15:0] w_data;

  // time from CLK rise at which each held 0 is lost to leakage
  real  t_hold [0:15];
  event read_done;

  initial Q = 'x;

  // access phase: inputs captured at CLK rise
  always @(posedge CLK) begin : access
    logic        unknown;
    logic [15:0] word;
    real         t_read;

    unknown = (^{RE, RA, WE, WA, D} === 1'bx);
    t_read  = T_CLK_RWL + t_access;
    for (int b = 0; b < 16; b++) t_hold[b] = 0.0;

    // read
    if (unknown) begin
      Q <= #(t_read) 'x;
    end else if (RE) begin
      word = mem[RA];
      if (WE && WA == RA) word = 'x;
      if (margin <= 0.0) word = 'x;
      for (int b = 0; b < 16; b++) begin
        if (word[b] === 1'b0) begin
          t_hold[b] = hold_time(b, RA);
          if (t_hold[b] <= t_read) word[b] = 1'bx;
        end
      end
      Q <= #(t_read) word;
      -> read_done;
    end

    // write
    w_pending = (WE !== 1'b0);
    w_enable  = WE;
    w_addr    = WA;
    w_data    = D;
  end

  // hold of a read 0: droop = V_EQ - n_one * V_MID + (I_IDLE + I_SEL + n_one * I_ONE) * t / C_BL
  function automatic real hold_time(input int b, input logic [3:0] row);
    int  n_one = 0;
    real step, i_hold, droop_rate;
    for (int r = 0; r < 16; r++)
      if (r != row && mem[r][b] !== 1'b0) n_one++;
    step       = V_EQ - n_one * V_MID;               // V
    i_hold     = I_IDLE + I_SEL + n_one * I_ONE;     // uA
    droop_rate = i_hold / C_BL;                      // V/ns
    if (margin <= step) return 0.0;
    if (droop_rate <= 0.0) return 1.0e30;
    return (margin - step) / droop_rate;
  endfunction

  // a held 0 turns unknown if CLK stays high past its hold time
  for (genvar b = 0; b < 16; b++) begin : droop
    always begin
      @(read_done);
      if (t_hold[b] > 0.0) begin
        fork
          #(t_hold[b]) Q[b] = 1'bx;
          @(negedge CLK);
        join_any
        disable fork;
      end
    end
  end

  // write; an unknown enable, address or data leaves unknown every bit it might change
  always @(negedge CLK) begin
    if (w_pending) begin
      for (int r = 0; r < 16; r++) begin
        if (!may_address(r[3:0], w_addr)) continue;
        if (w_enable === 1'b1 && ^w_addr !== 1'bx) mem[r] = w_data;
        else
          for (int b = 0; b < 16; b++)
            if (mem[r][b] !== w_data[b] || w_data[b] === 1'bx || w_data[b] === 1'bz)
              mem[r][b] = 1'bx;
      end
      w_pending = 1'b0;
    end
  end

  // row matches every known bit of the address
  function automatic bit may_address(input logic [3:0] row, input logic [3:0] addr);
    for (int i = 0; i < 4; i++)
      if ((addr[i] === 1'b0 || addr[i] === 1'b1) && addr[i] !== row[i]) return 1'b0;
    return 1'b1;
  endfunction

endmodule
