# nailrf datasheet

nailrf is a 16-word by 16-bit register file for SKY130 at 1.8 V. It has one differential write
port and one single-ended read port, and it is built from nfet_01v8 and pfet_01v8 alone. Each read
bitline is precharged through a feedback divider to a set margin above the trip point of its own
sense PMOS (threshold-tracking precharge). The column's virtual-ground line is released as soon as
the bit is detected, so the bitline swing ends early. Both come from Heselhaus and Noll, "A
sensing circuit for single-ended read-ports of SRAM cells with bit-line power reduction and
access-time enhancement" (Sections 2 and 3). A March C- self-test (`rtl/nailrf_bist.sv`) sits
beside the macro, and a production tester reaches it through TEST_EN.

```
 CLK ─► ctrl ─► PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B     (ordered phases)
 RA[3:0] RE ─► dff x5 ─► predec(read)  ─► P lines ─► rowdrv x16 ─► RWL[15:0] ─┐
 WA[3:0] WE ─► dff x5 ─► predec(write) ─► P lines ─► rowdrv x16 ─► WWL[15:0] ─┤
 D[15:0]    ─► din x16 (dff + write driver) ─► WBL/WBLB[15:0] ────────────────┤
                              column x16 (16 bitcells + sense, RBL, RVG) ◄────┘
                                       │ X[15:0] (domino digit line)
                              dout x16 (X precharge and keeper, clocked inverter, Q keeper) ─► Q[15:0]
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; CLK high is the access phase, CLK low the precharge phase |
| RE | in | read enable, captured at CLK rise |
| RA[3:0] | in | read address, captured at CLK rise |
| WE | in | write enable, captured at CLK rise |
| WA[3:0] | in | write address, captured at CLK rise |
| D[15:0] | in | write data, captured at CLK rise |
| Q[15:0] | out | read data, valid after the latest CLK-to-Q of a read until the next read (see Timing) |
| VDD, VSS | supply | 1.62 to 1.98 V; -40 to 125 C |

## Operation

The macro captures RE, RA, WE, WA and D at the rising edge of CLK. While CLK is high, the
addressed read wordline rises and the word appears on Q, and a write drives the write bitlines and
raises the write wordline. While CLK is low, every read bitline is precharged to its tracking level
and the write bitlines are restored. Q holds the last word read through write and idle cycles, so
you can sample it at any later rising edge until the next read. During a read Q is not valid until
the latest CLK-to-Q (see Timing).

A read and a write may share a cycle if they address different rows. A read of the row that is
being written in the same cycle returns an unknown word. The real-number model returns X for it.

After power-up, run two CLK cycles with RE and WE low before the first access. The first CLK rise
loads the input registers, and the precharge phases bring every read bitline to its level from
0 V. The start-up bench settles within 4.75 ns at ss_hot, 125 C (limit 5 ns), which two of ctrl's
precharge phases (3.26 ns each there, margin bench) cover.

CLK high must not last longer than 500 ns. A read of a stored 0 is held by the bitline's noise
margin, which leakage erodes while the read wordline is high. The hold bench held Q for the whole
2 us run at 125 C at every corner, and this limit is half of the 1 us floor that the
`clk_high_hold` row guards.

## Timing

The figures below are measured at the macro's pins, with CLK driven through 50 ohm with 100 ps
edges and each Q loaded by a sky130_fd_sc_hd__dfxtp_1 D pin plus 5 fF. The read column, the row
drivers, the predecoders, din and dout are their extracted layouts. ctrl and the address
registers are schematics, and the straps between blocks are estimates.

| parameter | min | max | unit | where and run |
|---|---|---|---|---|
| clock period | 10 | | ns | 100 MHz at every corner; 200 MHz (5 ns) passes the pattern at tt only |
| CLK high, CLK low | 5 | | ns | 2.5 ns at tt only (200 MHz pattern) |
| CLK high | | 500 | ns | holdlong, 125 C |
| input setup to CLK rise | 0.119 | | ns | ss_hot, -40 C; inreg bench, `make macro-timing` |
| input hold after CLK rise | 0.137 | | ns | fs_cold, -40 C; inreg bench, `make macro-timing` |
| CLK rise to Q at 50% | 0.793 | 3.028 | ns | min at ff_cold, -40 C and max at ss_hot, 125 C; read bench, `make macro-timing` |
| CLK rise to RWL at 50% | 0.780 | 1.595 | ns | ff_cold, -40 C and ss_hot, -40 C; read bench |
| read access, RWL 50% to Q 50% | 0.588 | 1.433 | ns | ff_cold, -40 C and ss_hot, 125 C; read bench |

Q is not valid between the earliest and the latest CLK-to-Q of a read, on every read, including a
read that returns the word already on Q. Sample it after the latest CLK-to-Q (at the next rising
edge of CLK), never in between.

This follows from the read port. X, the column's digit line, is precharged high while CLK is low
and falls during a read only when the cell holds a 1 and its bitline has discharged. The output
stage is a clocked inverter from X to Q that opens when LAT rises, shortly after CLK rises, while X
is still precharged. A Q that held 1 therefore falls to 0 as LAT opens and rises again only when X
falls. A stored 0 gives no edge at all and is known only once the latest discharge time has passed,
so holding the old word on Q until the new one is known would need a strobe at the slowest read
time and would slow every read to it. The earliest CLK-to-Q (0.793 ns) is that first edge, a held 1
falling as LAT opens, measured on Q at ff_cold, -40 C. The latest (3.028 ns) is CLK to the read
wordline (1.594 ns) plus the slowest access (1.433 ns), both at ss_hot, 125 C.

The figures come from the runs of `make macro-timing` on the decks of commit 79a5217 (the read and
inreg benches at the five corners, each at -40 and 125 C), with every periphery block extracted. The
inreg bench times the address registers (dff schematic) and the data registers of the drawn din
together, in the macro's whole clock load. The data registers set both setup and hold: in the drawn
din each register's inner clock nets carry 8 to 10 fF of wire, and its clock-to-Q is 0.36 to 0.90 ns
against 0.15 to 0.33 ns for an address register. `flow/macro_timing.py` writes the figures into
`flow/macro_timing.sdc`, and the self-test's flow times its paths into and out of the macro against
them. The rows `input_setup`, `input_hold` and `clk_to_q_min` of `signoff/nailrf.toml` hold every CI
run to the same figures, and a test fails when the rows and the SDC differ. The access and
CLK-to-RWL rows come from the same read runs.

## Self-test

`rtl/nailrf_bist.sv` sits between your logic and the macro. While TEST_EN is low, your port reaches
the macro's inputs through a multiplexer with no register, so the macro's timing is unchanged.
When TEST_EN rises, the self-test takes the macro's inputs, runs March C- over the 16 words and
reports the first failing read.

| port | direction | meaning |
|---|---|---|
| CLK | in | the macro's clock |
| RST_N | in | reset, active low; asserted asynchronously, released synchronously outside the block |
| TEST_EN | in | test mode; synchronised in two flip-flops |
| RE_I, RA_I[3:0], WE_I, WA_I[3:0], D_I[15:0] | in | your port, passed to the macro while test mode is off |
| Q[15:0] | in | the macro's read data |
| RE, RA[3:0], WE, WA[3:0], D[15:0] | out | to the macro's inputs |
| DONE | out | the March has finished |
| FAIL | out | at least one read differed from the expected word |
| FAIL_ADDR[3:0], FAIL_BIT[3:0] | out | word address and lowest differing bit of the first failing read |

The March is {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)}, one macro
operation a cycle. w0 writes a checkerboard background (bit b of word a holds (a + b) mod 2) and
w1 its inverse, so neighbouring columns and rows hold opposite data. A read is compared at the
second rising edge after it is launched. The whole March takes 165 rising edges from the edge after
TEST_EN rises to DONE (1.65 us at 100 MHz). In the cycle in which the mode changes, RE and WE are
held at 0 at the macro. Lowering TEST_EN during a March aborts it. DONE, FAIL, FAIL_ADDR and
FAIL_BIT hold until the next March or reset, and reset clears them. An unknown Q bit counts as a
failing bit.

| run | what | result |
|---|---|---|
| bist bench (Icarus, CI) | the self-test around the real-number model at its typical parameters: the fault-free March, the exact 160 operations, functional mode, mode changes, and planted stuck-at, transition and row-to-row coupling faults | 14 cases, 0 failures; each fault reports its expected address and bit |
| bist_reset (Icarus, CI) | every output sampled at every CLK edge for 800 cycles after two resets, with Q unknown and TEST_EN toggling | 0 unknown samples |
| flow bench (CI; figures from `make flow` at commit d1e4efe) | the routed self-test at ss 1.60 V and ff 1.95 V of sky130_fd_sc_hd, each at -40 and 100 C, 5% derate, 100 MHz, with the macro's timing above | setup slack 3.121 ns (ss, -40 C), hold slack 0.152 ns (ff, -40 C), 0 violations |
| `make bist-spice` (outside CI, commit cc0a0b1) | the RTL in Icarus through ngspice's d_cosim, driving the transistor macro with the extracted column at tt, 100 MHz | DONE at 1670.2 ns, FAIL low (69 minutes of one ngspice run) |

The planted cell faults and the address and bit each reports:

| fault | row, bit | first failing read | reported |
|---|---|---|---|
| stuck at 0 | 5, 3 | up(r1,w0) at row 5 | 5, 3 |
| stuck at 1 | 12, 8 | up(r0,w1) at row 12 | 12, 8 |
| cannot fall | 10, 5 | up(r1,w0) at row 10 | 10, 5 |
| cannot rise | 3, 12 | down(r0,w1) at row 3 | 3, 12 |
| a rise of (6, 2) forces (7, 2) to 0 | 7, 2 | up(r0,w1) at row 7 | 7, 2 |
| a fall of (11, 9) forces (12, 9) to 1 | 12, 9 | up(r1,w0) at row 12 | 12, 9 |

In `make flow` at commit d1e4efe the self-test synthesises to 270 cells (2437 um2). The routed
block holds 457 cells without fill (3525 um2, 45 % utilised) in a 92.1 by 92.1 um die.

## Power

Average supply power at tt (1.8 V, 27 C), 100 MHz, with write and read cycles alternating and
the data changing, is 1.151 mW, over the 1.0 mW limit (a pending row). It is measured with the
read column, row drivers, predecoders, din and dout extracted, by the power bench in the CI run
at commit 1e0058c. The same run prints each block group's share:

| block group | mW |
|---|---|
| read columns (16 cells and the sense each) | 0.383 |
| phase generator (ctrl), with the phase lines it drives | 0.285 |
| din (data registers and write drivers, 16) | 0.243 |
| output stages (dout) | 0.136 |
| enable and address registers (10) | 0.045 |
| predecoders | 0.036 |
| row drivers | 0.022 |

The drawn din and dout cost most of the rise from 0.866 mW with their schematics: each data
register's clock nets carry 8 to 10 fF of wire in the 31 um din tile.

The sense's precharge, divider and trip are switched in every cycle, since every column is
precharged in every cycle. The sense output (SE_B) and the digit-line release (PREX_B) switch only in
cycles that read, and the write-bitline precharge (PREW_B) only in cycles that write, so an idle
cycle costs the clock, the registers and the precharge alone. The divider draws 9.5 to 16.6 uA a
column during precharge at tt (125 to -40 C).

With CLK stopped low the macro stays in its precharge phase, and every column's divider keeps
drawing its current. The macro has no standby input yet, so this is its idle current:

| point | supply current | power |
|---|---|---|
| tt, 1.8 V, 27 C | 204.5 uA | 0.368 mW |
| tt, 1.8 V, 125 C | 156.7 uA | 0.282 mW |
| sf_hot, 1.98 V, 125 C | 206.5 uA | 0.409 mW |
| ff, 1.98 V, 125 C | 273.2 uA | 0.541 mW |

These come from the standby bench at commit 4bbf28d: the whole macro with the extracted column and
the other blocks as schematics, every latch started from `.ic`, the current averaged from 300 to
400 ns. About 12.8 uA of the 204.5 uA at tt is each column's divider.

## Layout

The read column and the blocks that repeat at the array's pitch are drawn, each by its own Magic
script under `layout/` (`make layout` writes the GDS into `build/layout/`). Each passes DRC and
LVS in its own configuration under `signoff/`, and the macro's benches simulate its extraction.
ctrl, the address registers and the assembly of the whole macro are not drawn yet.

| block | tile (um) | area (um2) | placed |
|---|---|---|---|
| column (16 cells and the sense) | 5.0 x 103.8 | 519.8 | 16, side by side |
| rowdrv (read and write wordline drivers of a row) | 20.0 x 3.08 | 73.7 | 16, left of the array, odd rows mirrored |
| predec (complements and 2-to-4 predecoders) | 23.3 x 6.16 | 156.0 | 2, at the foot of the row strip |
| din (data register and write driver) | 5.0 x 31.05 | 155.3 | 16, above the array |
| dout (output stage) | 5.0 x 18.86 | 94.3 | 16, below the sense |

The areas are the bounding boxes that signoff reports, with implants and rails past the shared
edges. The four pictures below are `doc/rowdrv.png`, `doc/predec.png`, `doc/din.png` and
`doc/dout.png` (`layout/png.py`).

![rowdrv](rowdrv.png) ![predec](predec.png)

![din](din.png) ![dout](dout.png)

## Results by corner

Every figure in this section comes from one CI run (`.ci/run`, `signoff run` whole) on a clean
clone of commit cc0a0b1, when only the column was drawn. The worst cases with every periphery
block drawn are in the README's results (CI at 1e0058c); this table has not been redone from them. The supplies are 1.8 V at tt, 1.62 V at ss_hot and fs_cold, and 1.98 V at
ff_cold and sf_hot. Figures are at -40 and 125 C where two are given, else at the corner's own
temperature (tt 27 C, ss_hot and sf_hot 125 C, ff_cold and fs_cold -40 C). The source column says
whether the figure comes from the extracted column, a schematic or the model, and which bench made
it.

| figure | tt | ss_hot | ff_cold | fs_cold | sf_hot | source |
|---|---|---|---|---|---|---|
| read access, RWL 50% to Q 50% (ns), -40 / 125 C | 0.816 / 0.804 | 1.088 / 1.307 | 0.534 / 0.531 | 1.140 / 1.045 | 0.615 / 0.676 | extracted column in the macro; read |
| bitline margin (mV), -40 / 125 C | 203 / 122 | 137 / 126 | 154 / 122 | 155 / 98 | 218 / 158 | extracted column; margin |
| read bitline swing (V), -40 / 125 C | 0.770 / 0.718 | 0.544 / 0.630 | 0.811 / 0.791 | 0.661 / 0.613 | 0.815 / 0.819 | extracted column in the macro; read |
| start-up from 0 V (ns), -40 / 125 C | 2.57 / 3.00 | 2.87 / 4.75 | 1.69 / 1.90 | 3.95 / 3.27 | 2.81 / 2.73 | extracted column; startup |
| precharge loop phase margin (deg), -40 / 125 C | 89.6 / 88.2 | 119.5 / 83.1 | 86.4 / 93.0 | 66.1 / 90.6 | 106.1 / 88.0 | schematic column with the drawn column's wire loads; loop |
| write, WWL 50% to Q 50% (ns) | 0.176 | 0.292 | 0.121 | 0.227 | 0.158 | schematic; write |
| pattern at 100 MHz, bits wrong of 768 | 0 | 0 | 0 | 0 | 0 | extracted column in the macro; pattern |
| hold at 125 C, outputs flipped | 0 | 0 | 0 | 0 | 0 | extracted column; hold |
| coupling of a write into a floating RBL (mV), -40 / 125 C | 8.7 / 8.6 | 8.1 / 7.6 | 8.9 / 11.0 | 7.8 / 8.3 | 9.1 / 9.2 | extracted column; coupling |
| smallest CLK-rise phase step (ps) | 221 | 319 | 152 | 252 | 185 | schematic ctrl, lines loaded from the extracted column; phases |
| smallest CLK-fall phase step (ps) | 271 | 379 | 175 | 328 | 226 | as above; phases |
| SE_B high ahead of PRE_B falling at CLK fall (ps) | 114 | 216 | 58 | 141 | 109 | as above; phases |
| model access error (%) | 2.21 | 0.96 | 3.52 | 2.04 | 3.39 | model against extracted column in the macro; model |
| model / extracted access, worst case (ns) | 0.803 / 0.821 | 1.315 / 1.307 | 0.515 / 0.534 | 1.139 / 1.140 | 0.653 / 0.676 | model; model bench |

The margin is the lowest RBL of a read of 0 from the end of precharge to 20 ns after the read
wordline rises, minus the RBL level at which the sense trips. At sf, 1.62 V, -40 C it is 100.9 mV.
The trip level is taken as RBL falls at about 12 mV/ns (the margin bench's 1.2 uA sink). A slower
fall trips the sense higher, so the margin against a slow droop (leakage while CLK is high,
coupling) is smaller than these figures.

At tt alone, the precharge level correlates with VDD - |Vth| of the sense PMOS at 0.959 over 40
mismatch draws (tracking bench, schematic column with the drawn column's wire loads). The margin's
mean minus three sigma over 40 draws is 130.4 mV (margin bench, extracted column). The 200 MHz
pattern reads with 0 errors, and power is 0.866 mW (see Power).

## Real-number model

`model/nailrf.sv` is a real-number SystemVerilog model with the macro's ports and cycle. A read
puts the word on Q at CLK rise + T_CLK_RWL + t_access, with

    t_access = T_WL
             + C_BL (V_PRE - V_TRIP) / I_CELL
             + T_SENSE
             + T_DOUT

where T_WL is the word line's edge, the second term the cell's discharge of the read bitline to
the sense's trip level, T_SENSE the sense from that level to its output X, and T_DOUT the output
stage from X to Q.

Its swing is V_PRE - V_REL C_BL / (C_BL + C_VG). A held 0 droops by the hand-over step, the charge
that cells storing 1 return from their stacks, and the leakage, and Q turns X for that bit when
the droop reaches the margin while CLK stays high. Q is also X for a read with no margin, a read
of the row being written, and any unknown input at CLK rise. Stored words are in `mem[0:15]`.
The model changes Q once, at the read's access time. It does not show the early fall of a held 1
described under Timing, so a design that samples Q inside that window passes with the model and
fails on the transistor macro. Sample Q as the Timing section says.

The defaults are the typical corner's. For another corner, pass its file as parameter overrides:

    nailrf #(
    `include "model/params/ss_hot.svh"
    ) u_macro (.CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .D(d), .Q(q));

Each parameter comes from a block simulation at that corner by the model bench
(`benches/model.py`), never from the transistor read it is compared with. The model's access agrees
with the extracted column in the macro within 3.6 % at every corner (row model_agreement, limit
15 %), and its droop agrees with the hold bench within 3 % at 125 C.

## Plots

![read at tt](read_tt.png)

`read_tt.png`: one column read at tt, 27 C, on the extracted column (`signoff sim` of the colread
stimulus). RBL settles above the trip level in precharge (u is the divided bitline), falls on a read
of 1, RVG is released when y rises, and RBL and RVG then share charge. On the read of 1 after 1
(22 ns), Q falls as LAT opens and returns when X falls, the window described under Timing.

![access and margin](access_margin.png)

`access_margin.png`: read access and bitline margin at the five corners and both temperature ends,
with the model's access beside the transistors'.

![tracking](tracking.png)

`tracking.png`: the precharge level against the sense trip level over the 40 mismatch draws at tt.

![drawn column](column.png)

`column.png`: the drawn read column, 16 cells over the sense, 5.0 um wide and 103.8 um tall. The
sense is 53.0 um of it. The divider's strings are the block of eight rows in one n-well under the
cells, and MN12 and MN6 stand side by side below it.

All four are made by `doc/plots/datasheet.py` (`make plots`), here from the CI run at cc0a0b1.
