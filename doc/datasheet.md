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
| read access, RWL 50% to Q 50% | 0.800 | 1.831 | ns | ff_cold, -40 C and ss_hot, 125 C; read bench |

The earliest Q change is bounded by the earliest CLK-to-RWL time (0.706 ns at ff_cold, -40 C): on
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

SELFTEST_RESULTS

## Power

POWER_TEXT

## Results by corner

RESULTS_TABLE

## Real-number model

MODEL_TEXT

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

`column.png`: the drawn read column, 16 cells over the sense, 5 um wide and 139 um tall.

All four are made by `doc/plots/datasheet.py` (`make plots`) from the last `signoff run`.
