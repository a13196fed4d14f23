# nailrf datasheet

nailrf is a 16-word by 16-bit register file for SKY130 at 1.8 V, with one differential write port
and one single-ended read port, built from nfet_01v8 and pfet_01v8 alone. Each read bitline is
precharged through a feedback divider to a set margin above the trip point of its own sense PMOS,
and the column's virtual-ground line is released as soon as the bit is detected, so the bitline
swing ends early (threshold-tracking precharge; Heselhaus and Noll, "A sensing circuit for
single-ended read-ports of SRAM cells with bit-line power reduction and access-time enhancement",
Sections 2 and 3). A March C- self-test, `rtl/nailrf_bist.sv`, sits beside the macro, and a
production tester reaches it through TEST_EN.

```
 CLK ─► ctrl ─► PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B     (ordered phases)
 RA[3:0] RE ─► dff x5 ─► decoder(read)  ─► wldrv x16 ─► RWL[15:0] ─┐
 WA[3:0] WE ─► dff x5 ─► decoder(write) ─► wldrv x16 ─► WWL[15:0] ─┤
 D[15:0]    ─► dff x16 ─► wdrv x16 ─► WBL/WBLB[15:0] ──────────────┤
                              column x16 (16 bitcells + sense, RBL, RVG) ◄┘
                                       │ X[15:0] (domino digit line)
                              dout x16 (precharge, keeper, latch) ─► Q[15:0]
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
| Q[15:0] | out | read data; holds the last word read |
| VDD, VSS | supply | 1.62 to 1.98 V; -40 to 125 C |

## Operation

The macro captures RE, RA, WE, WA and D at the rising edge of CLK. While CLK is high, the
addressed read wordline rises and the word appears on Q, and a write drives the write bitlines and
raises the write wordline. While CLK is low, every read bitline is precharged to its tracking level
and the write bitlines are restored. Q holds the last word read through write and idle cycles, so
you can sample it at any later rising edge until the next read.

A read and a write may share a cycle if they address different rows. A read of the row that is
being written in the same cycle returns an unknown word. The real-number model returns X for it.

CLK high must not last longer than 500 ns. A read of a stored 0 is held by the bitline's noise
margin, which leakage erodes while the read wordline is high. The hold bench held Q for the whole
2 us run at 125 C at every corner, and this limit is half of the 1 us floor that the
`clk_high_hold` row guards.

## Timing

The figures below are measured at the macro's pins, with CLK driven through 50 ohm with 100 ps
edges and each Q loaded by a sky130_fd_sc_hd__dfxtp_1 D pin plus 5 fF. The read column is the
extracted layout; the other blocks are schematics with estimated wire loads.

| parameter | min | max | unit | where and run |
|---|---|---|---|---|
| clock period | 10 | | ns | 100 MHz; 200 MHz (5 ns) passes the pattern at tt only |
| CLK high, CLK low | 5 | | ns | 2.5 ns at tt only (200 MHz pattern) |
| CLK high | | 500 | ns | holdlong, 125 C |
| input setup to CLK rise | 0.041 | | ns | ss_hot; inreg bench, `make macro-timing` |
| input hold after CLK rise | 0.042 | | ns | fs_cold; inreg bench, `make macro-timing` |
| CLK rise to Q at 50% | 0.706 | 3.319 | ns | min: earliest Q change, ff_cold, -40 C; max: ss_hot, 125 C; read bench, `make macro-timing` |
| read access, RWL 50% to Q 50% | 0.688 | 1.625 | ns | ff_cold, -40 C and ss_hot, 125 C; read bench |

The setup, hold and CLK-to-Q figures come from `make macro-timing`, run before the phase
generator and the sense were changed for power. They were not run again. In the CI run's read
bench, CLK rise to the read wordline is 0.734 ns at ff_cold, -40 C (0.706 ns recorded) and 1.530 ns
at ss_hot, 125 C, where the access is 1.625 ns, so CLK to Q there is about 3.16 ns against the
3.319 ns recorded. The recorded minimum is earlier and the recorded maximum later than the
macro's own. This is a sum of the read bench's two figures, not a run of `make macro-timing`. The earliest Q change is bounded by the earliest CLK-to-RWL time (0.706 ns at ff_cold, -40 C): on
a read of 0 after a read of 1, Q moves as soon as the output latch opens, before any bitline has
discharged. These constraints are written to `flow/macro_timing.sdc` by `flow/macro_timing.py`, and
the self-test's flow times its paths into and out of the macro against them.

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
| flow bench (CI) | the routed self-test at the slow and fast sky130_fd_sc_hd corners, 5% derate, 100 MHz, with the macro's timing above | setup slack 3.263 ns, hold slack 0.157 ns, 0 violations |
| `make bist-spice` (once, outside CI) | the RTL in Icarus through ngspice's d_cosim, driving the transistor macro with the extracted column at tt, 100 MHz | DONE at 1670.2 ns, FAIL low (68 minutes of one ngspice run) |

The planted cell faults and the address and bit each reports:

| fault | row, bit | first failing read | reported |
|---|---|---|---|
| stuck at 0 | 5, 3 | up(r1,w0) at row 5 | 5, 3 |
| stuck at 1 | 12, 8 | up(r0,w1) at row 12 | 12, 8 |
| cannot fall | 10, 5 | up(r1,w0) at row 10 | 10, 5 |
| cannot rise | 3, 12 | down(r0,w1) at row 3 | 3, 12 |
| a rise of (6, 2) forces (7, 2) to 0 | 7, 2 | up(r0,w1) at row 7 | 7, 2 |
| a fall of (11, 9) forces (12, 9) to 1 | 12, 9 | up(r1,w0) at row 12 | 12, 9 |

The self-test synthesises to 270 cells (2437 um2) and routes in a 92 by 92 um block.

## Power

Average supply power at tt (1.8 V, 27 C), 100 MHz, with write and read cycles alternating and
the data changing, is 0.852 mW on the extracted column in the macro (power bench, CI run), against
the 1.0 mW limit. The power bench prints each block group's share from the same run:

| block group | mW |
|---|---|
| read columns (16 cells and the sense each) | 0.379 |
| phase generator (ctrl), with the phase lines it drives | 0.226 |
| input registers (26) | 0.086 |
| output stages (dout) | 0.067 |
| write drivers | 0.056 |
| decoders | 0.024 |
| wordline drivers | 0.014 |

The sense's precharge, divider and trip are switched in every cycle, since every column is
precharged in every cycle. The sense output (SE_B) and the digit-line release (PREX_B) switch only in
cycles that read, and the write-bitline precharge (PREW_B) only in cycles that write, so an idle
cycle costs the clock, the registers and the precharge alone. The divider draws 9.5 to 16.6 uA a
column during precharge at tt (125 to -40 C).

## Results by corner

Every figure comes from the CI run (`.ci/run`, `signoff run` whole) on a clean clone of commit
"Review reading: comments name their runs, CLK to RWL in the macro and the wordline stand-in
recorded, MN12 fault patch regenerated on the current sense", at 1.8 V (tt), 1.62 V (ss_hot, sf_hot) and 1.98 V (ff_cold,
fs_cold), at -40 and 125 C where two are given, else at the corner's own temperature (tt 27 C,
ss_hot and sf_hot 125 C, ff_cold and fs_cold -40 C). The source column says whether it is the
extracted column, a schematic or the model, and which bench made it.

| figure | tt | ss_hot | ff_cold | fs_cold | sf_hot | source |
|---|---|---|---|---|---|---|
| read access, RWL 50% to Q 50% (ns), -40 / 125 C | 1.003 / 1.016 | 1.391 / 1.625 | 0.688 / 0.719 | 1.395 / 1.312 | 0.768 / 0.837 | extracted column in the macro; read |
| bitline margin (mV), -40 / 125 C | 220 / 158 | 124 / 145 | 193 / 166 | 172 / 120 | 226 / 190 | extracted column; margin |
| read bitline swing (V), -40 / 125 C | 0.765 / 0.717 | 0.525 / 0.628 | 0.827 / 0.811 | 0.676 / 0.609 | 0.787 / 0.824 | extracted column in the macro; read |
| start-up from 0 V (ns), -40 / 125 C | 1.59 / 2.59 | 2.43 / 4.17 | 1.85 / 1.45 | 3.04 / 2.42 | 1.66 / 2.60 | extracted column; startup |
| precharge loop phase margin (deg), -40 / 125 C | 97.3 / 89.1 | 99.2 / 83.8 | 92.4 / 93.8 | 71.4 / 91.2 | 102.7 / 89.1 | schematic column with the drawn column's wire loads; loop |
| write, WWL 50% to Q 50% (ns) | 0.176 | 0.292 | 0.121 | 0.227 | 0.158 | schematic; write |
| pattern at 100 MHz, bits wrong of 768 | 0 | 0 | 0 | 0 | 0 | extracted column in the macro; pattern |
| hold at 125 C, outputs flipped | 0 | 0 | 0 | 0 | 0 | extracted column; hold |
| coupling of a write into a floating RBL (mV), -40 / 125 C | 8.9 / 9.1 | 7.9 / 7.9 | 9.1 / 11.4 | 8.0 / 8.8 | 9.6 / 9.6 | extracted column; coupling |
| smallest CLK-rise phase step (ps) | 229 | 334 | 160 | 252 | 195 | schematic ctrl, lines loaded from the extracted column; phases |
| SE_B high ahead of PRE_B falling at CLK fall (ps) | 142 | 247 | 82 | 172 | 134 | as above; phases |
| model access error (%) | 2.73 | 0.71 | 4.48 | 1.87 | 1.60 | model against extracted column in the macro; model |
| model / extracted access, worst case (ns) | 1.004 / 1.032 | 1.614 / 1.625 | 0.657 / 0.688 | 1.385 / 1.395 | 0.824 / 0.837 | model; model bench |

The margin is the lowest RBL of a read of 0 from the end of precharge to 20 ns after the read
wordline rises, minus the RBL level at which the sense trips. At sf, 1.62 V, -40 C it is 110.7 mV.

At tt alone: the precharge level correlates with VDD - |Vth| of the sense PMOS at 0.971 over 40
mismatch draws (0.950 with the trip level), and the margin's mean minus three sigma is 176 mV
(schematic column with the drawn column's wire loads, and extracted column; tracking and margin
benches). The 200 MHz pattern reads with 0 errors, and power is 0.852 mW (above).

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

The defaults are the typical corner's. For another corner, pass its file as parameter overrides:

    nailrf #(
    `include "model/params/ss_hot.svh"
    ) u_macro (.CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .D(d), .Q(q));

Each parameter comes from a block simulation at that corner by the model bench
(`benches/model.py`), never from the transistor read it is compared with. The model's access agrees
with the extracted column in the macro within 4.5 % at every corner (row model_agreement, limit
15 %), and its droop agrees with the hold bench within 3 % at 125 C.

## Plots

![read at tt](read_tt.png)

`read_tt.png`: one column read at tt, 27 C, on the extracted column (`signoff sim` of the colread
stimulus). RBL settles above the trip level in precharge (u is the divided bitline), falls on a read
of 1, RVG is released when y rises, and RBL and RVG then share charge.

![access and margin](access_margin.png)

`access_margin.png`: read access and bitline margin at the five corners and both temperature ends,
with the model's access beside the transistors'.

![tracking](tracking.png)

`tracking.png`: the precharge level against the sense trip level over the 40 mismatch draws at tt.

![drawn column](column.png)

`column.png`: the drawn read column, 16 cells over the sense, 5 um wide and 100.8 um tall. The
sense is 50.0 um of it. The divider's strings are the block of eight rows in one n-well under the
cells, and MN12 and MN6 stand side by side below it.

All four are made by `doc/plots/datasheet.py` (`make plots`) from the last `signoff run`.
