# Model notes

## The model

`model/nailrf.sv` is a real-number model of the macro with the ports and timing of the transistor
macro. Inputs are captured at CLK rise. A read drives Q at CLK rise + T_CLK_RWL + t_access, where

    t_access = T_WL + C_BL (V_PRE - V_TRIP) / I_CELL + T_SENSE

from RWL at 50% to Q at 50%, as the read bench measures it. A read of a stored 0 changes Q at the
same time. The swing is V_PRE - V_REL C_BL / (C_BL + C_VG), the charge sharing of RBL with RVG
once RVG is released. A write lands at the CLK fall that ends its access phase. Q goes unknown on
a read with no margin (V_PRE - V_TRIP at or below zero), on a read of the row being written in the
same cycle, on an unknown input at CLK rise, and, for each bit that reads 0, when CLK stays high
past the time at which RBL has drooped by the margin. A held 0 droops as

    droop(t) = V_EQ - n_one V_MID + (I_IDLE + I_SEL + n_one I_ONE) t / C_BL

where n_one is the number of the column's other cells storing 1. V_EQ is RBL's fall as u joins
it once MN6 is off, V_MID the charge that each cell storing 1 returns from its stack's midpoint,
and the currents are the leakage of the idle column (sense, divider and 16 cells storing 0), the
addition of the read cell with its stack half on, and the addition of each cell storing 1.
An unknown write enable, address or data leaves unknown every bit that the write might change.

The model compiles with `iverilog -g2012` and no include path or define. Its parameter defaults
are the typical corner's: `make model-params` writes `model/params/CORNER.svh` at each corner and
then rewrites the block between `BEGIN typical` and `END typical` in `model/nailrf.sv` from
`model/params/tt.svh` (`python3 benches/model.py --defaults model/params/tt.svh`), and
`tests/test_model.py` checks that the two agree. A corner's file is a list of named parameter
overrides, used as `nailrf #(`include "model/params/ss_hot.svh") u_macro (...)`.

Units are those of the circuit: fF, uA, V and ns, so that fF V / uA = ns.

## The model bench

`benches/model.py` runs at the corner that signoff gives it, on the extracted column from
`$SIGNOFF_NETLIST` and the schematics of the other leaf cells:

| parameter | block simulation |
|---|---|
| V_PRE, V_TRIP | the margin bench's own deck (column + dout); V_PRE is the lower of RBL at the end of precharge and at RWL 50%, as the margin row takes it |
| I_CELL | `model_cell.sp`: RBL swept slowly from V_PRE to V_TRIP with row 0 read, less an idle column's current; I_CELL = (V_PRE - V_TRIP) / integral of dV / I(V), the constant current that gives the same discharge time |
| V_EQ, V_MID | `model_hold.sp`: two free columns in the hold condition (CLK held high as the hold bench drives it, row 0 storing 0 read). V_EQ is RBL at the end of RWL's edge less its mean 8 to 12 ns later, with every other cell storing 0. V_MID is the difference of the two columns' RBL 100 ns after the edge (rows 1 to 15 storing 1 against 0) over 15, with the 15 cells' extra leakage over that time added back |
| I_IDLE, I_SEL, I_ONE | `model_leak.sp`: three columns in the same phases with RBL held at the hold level, their charge over 100 ns after settling: every cell storing 0 and no word line; the read cell storing 0 with RWL high added; rows 1 to 15 storing 1 added (per cell) |
| C_BL | `model_cap.sp`: charge into RBL ramped from V_PRE to V_TRIP in about the read's time (100 fF assumed for the ramp), so that u follows RBL as it does in a read |
| C_VG | `model_cap.sp`: charge into RVG ramped from 0 V to V_PRE / 2 with MN10 off |
| T_WL | `model_sense.sp`: RBL held at the middle of the swing with the word line driven by the decoder and wldrv, loaded with 16 columns; RWL 50% to the step of current that delivers the cell's charge |
| T_SENSE, V_REL | `model_sense.sp`: a column read of 1 after 0 into dout; RBL through V_TRIP to Q 50%, and RBL where the release inverter's output falls. CLK through 50 ohm into the registers, ctrl, the read decoder and wldrv, so the phase lines and RWL have their real drivers; each phase line also carries the other 13 columns' load from `model_load.sp` (one column and dout's charge over each CLK-rise edge) |
| T_CLK_RWL | the phases bench's deck (registers, ctrl, decoder, wldrv) |

The transistor read is the read bench's deck on the whole macro, with a print of each case's
access added (a 1 after 0 on the stored-1 background, near and far rows, 16 cases). The model runs
in Icarus on the same rows and contents. `access_error_pct` is the worst absolute error over the
cases; `model_access_ns` and `spice_access_ns` are the worst of each. The bench also splits the
transistor read at V_TRIP on bits 0 and 1 (`spice_t_bitline_ns`, `spice_t_sense_ns`) beside the
model's two terms. At 125 C it reruns `model_hold.sp` and `model_leak.sp` and the hold bench's own
deck, and prints the droop over the hold bench's 100 ns window from the model's terms with 15
cells storing 1 (`model_droop_hot_mv_per_us`) beside the hold bench's `droop_mv_per_us`
(`spice_droop_hot_mv_per_us`).

## Results

`make model-params` (commit 228b2cf), one corner after the other, `signoff sim
signoff/nailrf.toml model --corner C --samples 0 -j 1`; access on the extracted column in the
macro against the model in Icarus, and the droop of a held 0 at the corner's 125 C end, model
against the hold bench:

| corner | error % | model ns | extracted ns | V_PRE / V_TRIP V | C_BL fF | C_VG fF | I_CELL uA | T_WL ns | T_SENSE ns | T_CLK_RWL ns | droop at 125 C, model / holdlong mV/us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.08 | 1.161 | 1.198 | 1.087 / 0.900 | 112.1 | 18.4 | 87.4 | 0.034 | 0.887 | 0.999 | 44.6 / 45.1 |
| ss_hot | 1.19 | 1.835 | 1.831 | 1.043 / 0.891 | 107.3 | 18.9 | 43.2 | 0.058 | 1.400 | 1.452 | 127.1 / 126.4 |
| ff_cold | 5.23 | 0.758 | 0.800 | 1.166 / 0.970 | 118.1 | 17.8 | 151.6 | 0.023 | 0.583 | 0.713 | 19.7 / 20.1 |
| fs_cold | 4.15 | 1.632 | 1.610 | 0.949 / 0.691 | 107.9 | 19.1 | 57.2 | 0.052 | 1.093 | 1.179 | 39.9 / 39.2 |
| sf_hot | 4.08 | 0.936 | 0.976 | 1.329 / 1.154 | 114.6 | 17.6 | 110.7 | 0.024 | 0.731 | 0.917 | 94.5 / 94.1 |

Every corner is inside the 15 % row; ff_cold (5.23 %) is still just over the 5 % aim, the others
under it. The droop terms agree with the hold bench within 3 % at every corner.

## Where a held 0's droop goes

The hold bench (`benches/holdlong.sp`) takes `droop_mv_per_us` as RBL's fall from the end of RWL's
edge (2.1 ns) to 100 ns later. Run with its waveform written out at 125 C, that fall is mostly not
leakage. It has three parts, in this order:

1. The hand-over step. In precharge u sits about 0.12 V under RBL (the divider's drop). Once PRE
   turns MN6 off, the top leg (MP5's strings and MN5) carries charge from RBL into u until the two
   are equal, within about 3 ns of RWL at ss_hot. RBL falls 14.5 mV at ss_hot, 8.5 at sf_hot, 4.9
   at tt, 3.9 at fs_cold and 1.4 mV at ff_cold (u rises 40 mV at ss_hot).
2. The midpoints' return. A cell storing 1 that is not read has its Q-gated device on and its
   RWL-gated device off, so its stack's midpoint follows RBL up in precharge and is left about
   30 mV above RBL by the step. It returns that charge through a device with 0.6 V of gate drive
   at ss_hot, so slowly: RBL rises 1.8 mV between 10 and 100 ns at ss_hot, with 15 such cells.
3. Leakage, from 200 ns to 2 us: 1.9 (ss_hot), 2.7 (tt), 7.7 (ff_cold), 1.7 (fs_cold) and
   9.8 mV/us (sf_hot) at 125 C.

The leakage at the hold level was taken apart device by device (`op` of the holdlong column at
ss_hot, 125 C, RBL held at 1.0238 V, every device's drain and junction currents): 264 pA leaves
RBL. Each of the 15 cells storing 1 takes 15.5 pA (7.4 pA through its RWL-gated device, off with
about 1 V across it, and 8.1 pA in its RBL diffusion's junction); MP5's strings pass 30 pA into u,
which leaves through MN6 and u's junctions; MN5's RBL-side junction takes 19 pA and the read
cell's 8 pA. MP4's drain junction, in its n-well on VDD, feeds 27 pA back into RBL. The earlier
I_LEAK (every word line low, y held reset) was negative at the hot corners because it left MP7
off, so MP3's leakage reached RBL through MP4; in evaluation MP7 is on and that current goes into
y instead.

The model therefore takes the step, the midpoints' return and the leakage as separate measured
terms (`model_hold.sp`, `model_leak.sp`, table above). A transient with RBL held by a source and
1 ns time steps gave currents of plus and minus 200 nA from step to step: the trapezoidal
integration rang on the cells' midpoints. `model_leak.sp` therefore takes each current as charge
over 100 ns. Its RBL is held from the start, so its midpoints never rise above RBL; the return
is measured by `model_hold.sp`'s free columns. Note that the margin row takes V_PRE at RWL 50%,
before the step: a held 0 settles V_EQ - 15 V_MID lower (16 mV at tt, 27 C; 11 mV at ss_hot).

## The sense-path gap

With the first parameters (commit 58162b5) the transistor macro was 40 to 65 ps slower than the
model, which agreed with its own column bench within 0.6 %:

| corner | error % | model ns | extracted ns | column bench ns | V_PRE V | V_TRIP V | C_BL fF | C_VG fF | I_CELL uA | T_WL ns | T_SENSE ns | T_CLK_RWL ns | swing model / extracted V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.91 | 1.140 | 1.198 | 1.133 | 1.087 | 0.900 | 112.1 | 18.4 | 87.4 | 0.032 | 0.867 | 0.999 | 0.697 / 0.705 |
| ss_hot | 2.41 | 1.787 | 1.831 | 1.758 | 1.043 | 0.891 | 107.3 | 18.9 | 43.2 | 0.052 | 1.357 | 1.452 | 0.600 / 0.575 |
| ff_cold | 5.36 | 0.757 | 0.800 | 0.755 | 1.166 | 0.970 | 118.1 | 17.8 | 151.6 | 0.022 | 0.583 | 0.713 | 0.765 / 0.789 |
| fs_cold | 1.53 | 1.591 | 1.610 | 1.568 | 0.949 | 0.691 | 107.9 | 19.1 | 57.2 | 0.048 | 1.055 | 1.179 | 0.656 / 0.649 |
| sf_hot | 5.93 | 0.918 | 0.976 | 0.915 | 1.329 | 1.154 | 114.6 | 17.6 | 110.7 | 0.023 | 0.714 | 0.917 | 0.765 / 0.777 |

Runs at tt to find the cause (the model bench's run folders, decks edited by hand, the read's
bit 0 on row 0; times from RBL crossing V_TRIP):

| run | RWL to trip ps | trip to y | trip to X | trip to Q | RBL at RWL V | u at RWL V | access ns |
|---|---|---|---|---|---|---|---|
| column bench, 5 ps step (as committed) | 267 | 601 | 629 | 866 | 1.0854 | 1.0143 | 1.133 |
| column bench, 100 ps largest step, KLU and bypass | 270 | 601 | 628 | 880 | 1.0854 | 1.0147 | 1.150 |
| macro read as the read bench runs it (`.tran 100p`) | 285 | 624 | 643 | 911 | 1.0900 | 1.0359 | 1.198 |
| macro read with `.tran 10p` | 281 | 621 | 650 | 886 | 1.0929 | 1.0340 | 1.169 |
| column bench with the phases from ctrl, the decoder and wldrv, 13 columns' load | 278 | | | 887 | | | 1.165 |

Two causes, about equal at tt:

1. The read deck's time step. It runs `.tran 100p` (the largest step is TSTEP), so the macro's
   access reads 30 ps (2.5 %) slower than with `.tran 10p`, mostly after the trip (911 against
   886 ps). This part is the transistor figure's, not the model's, and it is left in: the model
   bench compares with the read deck as the read row runs it.
2. The phase lines. In the macro, PRE falls from the CLK pin while PRE_B rises late and slowly:
   10 to 90 % in 600 ps, 50 % only 671 ps before RWL (79 ps and 756 ps in the column bench). ctrl
   sizes PRE_B for 32 fF of column gates, but `model_load.sp` measures 10.3 fF a column on PRE_B
   (MP4 at W=3 and CP_u), 165 fF for 16; PRE carries 8.6 fF a column (138 fF against the 48 fF
   that ctrl and the phases bench assume) and SE_B 7.4 fF (118 fF against 48 fF). Between MN6
   turning off and MP4 turning off, MP3 keeps charging RBL with no divider current, so the read
   starts 5 to 8 mV higher with u 20 mV closer to RBL: the bitline takes 14 ps longer and y trips
   20 ps later. Replaying the macro's PRE_B, SE_B, PREX_B and LAT into the column bench moved the
   sense by -14 ps with PRE at the bench's time and by +39 ps with PRE 932 ps before RWL, so the
   result is set by PRE's time against PRE_B's, and the fix had to drive both from ctrl.

`model_sense.sp` now runs the column read behind the registers, ctrl, the read decoder and wldrv,
with each phase line loaded by the 13 columns that it leaves out. At tt its column access is
1.165 ns against the macro's 1.169 ns at 10 ps steps (T_SENSE 0.887 ns, was 0.867 ns).

## Failures met

**The model read every input as unknown.** Seen: Q stayed X in a plain read in Icarus 13.
Cause: `$isunknown` of the concatenated input ports returned 1 with every bit known (it did not on
the same vector in a module of its own). Fix: the reduction `^{...} === 1'bx`.

**Only the last of several droop processes acted.** Seen: a held 0 went unknown on one bit of
eight. Cause: Icarus shares an automatic task's frame between `fork ... join_none` threads, and
does not support `automatic` variables inside a fork. Fix: one process a bit in a generate loop,
woken by an event and ended at CLK fall by `disable fork`.

**The margin deck ran without dout.** Seen: "unknown subckt dout". Cause: a command bench's
`$SIGNOFF_NETLIST` holds only its own cell, the extracted column. Fix: the bench adds the schematics
of the other leaf cells from `cells/`.

**No trip found in the margin deck.** Cause: the extracted column flattens the sense's nets
(`xsense_y`), which signoff renames in its own decks but not in a command bench's. Fix: the bench
renames `INSTANCE.xsense.NET` probes when the column is flat.

**Error 6.96% at ff_cold with I_CELL 100.9 uA.** Seen: the model's bitline term 0.256 ns against
0.172 ns in the column bench, whose held RBL drew 151.7 uA. Cause: the DC sweep of RBL jumped to
another state of the column at one level (7 uA at 1.009 V among 150 uA), and the harmonic mean is
ruled by its smallest point. Fix: a slow transient sweep (20 ns over the swing) from `.ic`, with an
idle column beside it whose charging current cancels, and the bench now fails on a current that
changes by more than 2x over the swing. ff_cold: I_CELL 151.6 uA, error 5.36%.

**Held RBL's current swung by 200 nA from step to step.** Seen: `model_leak.sp`'s first cut read
the current at one time point; at ss_hot, 125 C it gave 240 nA at 10 ns and -18 nA at 1 us,
while the free column drooped 2 mV/us. Cause: with RBL held by a source and 1 ns steps, the
trapezoidal integration rang on the cells' midpoints and RVG. Fix: each current is the charge over
100 ns divided by 100 ns (264 pA at ss_hot, as the operating point gives).

**The model's droop at sf_hot was 26 % under holdlong's.** Seen: 70.1 against 94.1 mV/us in the
first `make model-params` of this change. Cause: V_MID came from the two free columns' levels at
100 ns, and the column with 15 cells storing 1 starts about 2 mV higher, which was counted as
midpoint charge. Fix: V_MID from each column's own fall from RWL's edge; sf_hot then 94.5 against
94.1 mV/us (hold terms alone at 125 C).

## The planted divider fault

`tests/faults/mn5_short.patch` draws and netlists MN5 (the divider's cold top leg) at L=0.5
instead of L=1, a slip in one field of `cells/sense.sp` and of `layout/sense.tcl`, so LVS still
matches. It is aimed at the margin row. Run by hand on a copy of commit 58162b5 with the patch
applied and `make layout` (`signoff sim signoff/nailrf.toml model margin --corner tt` and `model
--corner fs_cold`, `--samples 0 -j 1`), the model bench's parameters moved as follows:

| corner | case | V_PRE V | V_TRIP V | margin mV | C_BL fF | V_REL V | T_SENSE ns | model ns | extracted ns | error % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | clean | 1.0873 | 0.9002 | 187.1 | 112.1 | 0.454 | 0.867 | 1.140 | 1.198 | 4.91 |
| tt | MN5 at L=0.5 | 1.0842 | 0.8998 | 184.4 | 109.2 | 0.472 | 0.818 | 1.082 | 1.136 | 4.83 |
| fs_cold | clean | 0.9494 | 0.6910 | 258.4 | 107.9 | 0.345 | 1.055 | 1.591 | 1.610 | 1.53 |
| fs_cold | MN5 at L=0.5 | 0.9403 | 0.6913 | 249.0 | 104.9 | 0.357 | 0.998 | 1.503 | 1.544 | 2.62 |

The model follows the faulty circuit: both reads are about 60 to 90 ps faster, as u follows RBL
through the stronger top leg. The margin falls most where MN5 conducts hardest: the margin bench
at tt gave 147.3 mV at -40 C (248.3 mV clean) and 83.5 mV at 1.62 V, -40 C (167.0 mV clean), and
132.5 mV at 125 C, where MN5 is off (131.7 mV clean).

`signoff run signoff/nailrf.toml --only faults -j 3` caught it: under the patch the margin row
reads 60.2 mV at ss_hot, -40 C (limit 80; 10 values from 60.2 to 249.0 mV), in 123 s. The same
run also reran the two earlier faults (write_function and write_coupling caught), then started
signoff's clean-copy run of the whole spec with one core (`--only =spec -j 1`, the macro's
pattern first); that part was stopped after about 10 minutes, so the run gave no verdict.
