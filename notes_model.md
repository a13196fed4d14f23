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
past the time at which the leakage of the column's other cells storing 1 droops RBL by the margin.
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
| I_LEAK | the idle column's current at V_PRE, shared over its 15 cells storing 1 |
| C_BL | `model_cap.sp`: charge into RBL ramped from V_PRE to V_TRIP in about the read's time (100 fF assumed for the ramp), so that u follows RBL as it does in a read |
| C_VG | `model_cap.sp`: charge into RVG ramped from 0 V to V_PRE / 2 with MN10 off |
| T_WL | `model_sense.sp`: RBL held at the middle of the swing with the word line driven by wldrv loaded with 16 columns; RWL 50% to the step of current that delivers the cell's charge |
| T_SENSE, V_REL | `model_sense.sp`: a column read of 1 after 0 into dout; RBL through V_TRIP to Q 50%, and RBL where the release inverter's output falls |
| T_CLK_RWL | the phases bench's deck (registers, ctrl, decoder, wldrv) |

The transistor read is the read bench's deck on the whole macro, with a print of each case's
access added (a 1 after 0 on the stored-1 background, near and far rows, 16 cases). The model runs
in Icarus on the same rows and contents. `access_error_pct` is the worst absolute error over the
cases; `model_access_ns` and `spice_access_ns` are the worst of each. The bench also splits the
transistor read at V_TRIP on bits 0 and 1 (`spice_t_bitline_ns`, `spice_t_sense_ns`) beside the
model's two terms.

## Results

`make model-params` (commit 0318cce), one corner after the other, `signoff sim
signoff/nailrf.toml model --corner C --samples 0 -j 1`:

| corner | error % | model ns | extracted ns | column bench ns | V_PRE V | V_TRIP V | C_BL fF | C_VG fF | I_CELL uA | T_WL ns | T_SENSE ns | T_CLK_RWL ns | swing model / extracted V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.91 | 1.140 | 1.198 | 1.133 | 1.087 | 0.900 | 112.1 | 18.4 | 87.4 | 0.032 | 0.867 | 0.999 | 0.697 / 0.705 |
| ss_hot | 2.41 | 1.787 | 1.831 | 1.758 | 1.043 | 0.891 | 107.3 | 18.9 | 43.2 | 0.052 | 1.357 | 1.452 | 0.600 / 0.575 |
| ff_cold | 5.36 | 0.757 | 0.800 | 0.755 | 1.166 | 0.970 | 118.1 | 17.8 | 151.6 | 0.022 | 0.583 | 0.713 | 0.765 / 0.789 |
| fs_cold | 1.53 | 1.591 | 1.610 | 1.568 | 0.949 | 0.691 | 107.9 | 19.1 | 57.2 | 0.048 | 1.055 | 1.179 | 0.656 / 0.649 |
| sf_hot | 5.93 | 0.918 | 0.976 | 0.915 | 1.329 | 1.154 | 114.6 | 17.6 | 110.7 | 0.023 | 0.714 | 0.917 | 0.765 / 0.777 |

Every corner is inside the 15% row; tt, ff_cold and sf_hot are just over the 5% aim. The model
reads early at every corner. Its sum agrees with the column bench that its own terms come from
within 0.6%; the transistor macro is 40 to 65 ps slower than that column bench, mostly after RBL
crosses V_TRIP: at ss_hot the macro's bitline part is 0.410 ns against the model's 0.430 ns, and
its sense part 1.421 ns against T_SENSE 1.357 ns (tt: 0.286 against 0.273, 0.913 against 0.867).
Not yet analysed. A likely part is the phase lines: in the column bench they come from ideal
sources through 300 ohm, in the macro from ctrl, shared by 16 columns of which 8 switch at once
(y and X coupling back into SE_B and PREX_B while their drivers hold them).

I_LEAK is negative at ss_hot and sf_hot (-91 and -76 pA a cell at 125 C): with every word line
low, RBL is held up by the sense's PMOS leakage, so the model predicts no droop there.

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
