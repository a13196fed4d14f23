# Self-test flow: notes for the design notes and the datasheet

The self-test `rtl/nailrf_bist.sv` goes through the kit's stock OpenROAD-flow-scripts (ORFS) on
sky130_fd_sc_hd at 100 MHz, from RTL to a routed and finished layout. The constraints carry the
macro's own timing on the ports between the self-test and the macro, so that the flow closes the
paths into and out of the macro as well as its own.

## Running it

    make flow              # flow/run.sh: ORFS in $FLOW_HOME, work area build/flow/
    signoff sim signoff/nailrf.toml flow --corner tt
    make macro-timing      # flow/macro_timing.sdc from the read and inreg benches at every corner

`make flow` empties `build/flow/` and runs ORFS's `finish` target with `flow/config.mk`, on two
cores. ORFS writes nothing into `$FLOW_HOME`. The `flow` bench (`benches/flow.py`, a command bench
with no corners) then times the finished netlist `6_final.v` with its extracted parasitics
`6_final.spef` in OpenSTA, at both corners with the project's SDC, and reads the detailed router's
log. It prints the worst setup and hold slack over the two corners, the same for the paths into
the macro's inputs and out of its Q, and the violations left after detailed routing (router DRC
plus antenna nets). It fails without a figure when a report is missing, empty or unparsed, or when
`check_setup` finds an unconstrained endpoint, a missing clock or a loop.

## Flow settings (`flow/config.mk`)

| setting | value | reason |
|---|---|---|
| platform, design | sky130hd, nailrf_bist | |
| HDL front end | slang | SystemVerilog as written |
| CORNERS | slow fast | the stock flow repairs one corner unless both are listed |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's hottest ss view; the macro's slow corner is 1.62 V, 125 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's highest-supply ff view; the macro's fast corner is 1.98 V, -40 C |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.55 | about 270 cells and 92 pins |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns, 0.1 ns | repair beyond zero, so the routed parasitics keep both slacks positive |
| OR_SEED | 42 | fixed seed for the detailed router |
| NUM_CORES | 2 | |

Synthesis maps to the typical view, as the platform does. The stock clock-tree repair step is kept:
no constraint follows the tree (see below), so the SDC needs no second reading after the tree is
built.

## Constraints (`flow/nailrf_bist.sdc`)

| item | value |
|---|---|
| clock CLK | 10 ns; uncertainty 0.2 ns setup, 0.05 ns hold |
| derate | 5 % on cells and nets, early 0.95 and late 1.05, at both corners |
| outputs to the macro (RE, RA, WE, WA, D) | -max = macro setup, -min = minus macro hold; 5 fF load |
| inputs from the macro (Q) | -max and -min = latest and earliest CLK rise to Q at 50 %; driven as by an inv_1 |
| user port and test controls (RE_I, RA_I, WE_I, WA_I, D_I, TEST_EN, RST_N) | 0.15 ns to 3.0 ns; driven by a dfxtp_1 |
| status outputs (DONE, FAIL, FAIL_ADDR, FAIL_BIT) | 0 to 3.0 ns; 10 fF |

The macro's CLK pin is tied to the self-test's CLK pin, ahead of the self-test's clock tree, so the
port delays count from the ideal clock edge at the pin. The user's least input delay is under a
dfxtp_1's clock-to-Q at the fast corner (0.18 ns into 5 fF); the largest leaves 2.4 ns of the
user's logic after its 0.56 ns at the slow corner. ORFS copies the SDC into its results folder, so
the SDC finds the generated macro figures through the environment (`NAILRF_FLOW`, set by
`flow/config.mk` and by the flow bench).

## Macro timing (`flow/macro_timing.sdc`)

`flow/macro_timing.py` writes this file from the runs of `make macro-timing`:

- Clock-to-Q: `t_clk_rwl_ns + t_access_ns` of the read bench (extracted column in the macro), at
  each corner and both temperature ends; the largest is the SDC's -max, the smallest its -min.
- Setup and hold: the inreg bench (`benches/inreg.sp`) at each corner; the largest of each.

Figures of `make macro-timing` (read bench on the extracted column in the macro; inreg on the
schematic registers), as written to `flow/macro_timing.sdc`:

| corner | CLK to RWL, -40 / 125 C (ns) | CLK to Q, -40 / 125 C (ns) | setup (ns) | hold (ns) |
|---|---|---|---|---|
| tt | 0.966 / 1.065 | 2.083 / 2.252 | 0.021 | 0.024 |
| ss_hot | 1.446 / 1.487 | 2.957 / 3.318 | 0.040 | 0.037 |
| ff_cold | 0.707 / 0.826 | 1.507 / 1.650 | 0.020 | 0.016 |
| fs_cold | 1.186 / 1.278 | 2.796 / 2.787 | 0.036 | 0.041 |
| sf_hot | 0.840 / 0.934 | 1.685 / 1.910 | 0.018 | 0.017 |

| SDC figure | value | from |
|---|---|---|
| macro_clk_q_max_ns | 3.319 | ss_hot, 125 C: 1.487 + 1.831 |
| macro_clk_q_min_ns | 0.706 | ff_cold, -40 C: the least CLK to RWL |
| macro_setup_ns | 0.041 | ss_hot |
| macro_hold_ns | 0.042 | fs_cold |

Each figure is rounded to the picosecond on its safe side. The read figures equal those of the
clean-clone CI run to the last digit. The settled clock-to-Q of the input registers is 0.13 ns
(ff_cold) to 0.29 ns (ss_hot).

The earliest Q is not taken from a discharging read. A read of 0 after a read of 1 moves Q as LAT
opens, with the read wordline. A copy of the read deck at ff_cold, -40 C, with a measure of every
Q crossing after each CLK rise added (run outside the project, once), found the earliest at
0.728 ns against 1.507 ns for the discharging reads. The generator therefore takes the least
CLK-to-RWL time (0.707 ns there) as the SDC's -min.

The inreg bench drives CLK through 50 ohm with 100 ps edges into all 26 input registers and ctrl,
as the macro's benches do, and each data input through 1 kohm with 100 ps edges. Four registers are
searched at once: RA0 (data rising) and RA1 (falling) load the read decoder, D0 (rising) and D1
(falling) a write driver. A capture passes when Q crosses VDD/2 no later than 1.1 times its
settled clock-to-Q (measured with the data 2 ns before the edge) and Q still holds the new word
4.4 ns after the edge. Each search checks its two bounds first (setup -0.4 to 1.0 ns, hold -1.0
to 0.6 ns), then bisects ten times (1.4 ps). Setup and hold are stated between the 50 % points of
D and CLK at the macro's pins, from the last passing run.

## Results

Run on the self-test RTL of branch b7 at commit 2d050ba, with the macro timing above.

| slack (ns) | slow setup | fast setup | slow hold | fast hold |
|---|---|---|---|---|
| all paths | 3.263 | 5.484 | 0.305 | 0.157 |
| into the macro (RE, RA, WE, WA, D) | 5.661 | 6.377 | 0.910 | 0.351 |
| out of the macro (Q) | 3.263 | 5.484 | 1.341 | 0.843 |

| figure | value |
|---|---|
| worst setup slack, logic_setup | 3.263 ns (slow: Q[4] to a FAIL_ADDR register) |
| worst hold slack, logic_hold | 0.157 ns (fast: op_addr[1] to check_addr[1]) |
| violations after detailed routing, logic_route | 0 (router DRC 0, antenna nets 0) |
| cells after synthesis | 270, 2437 um2 |
| cells in the layout | 452 without fill: 39 registers, 80 port buffers, 10 repair buffers (2 for hold), 102 taps; 3457 um2 |
| die | 92.1 x 92.1 um, 44 % utilised |
| run time of `make flow` | 2 min 4 s to 2 min 17 s on 2 cores (machine shared with other runs) |

The worst setup path runs from Q, where the macro's slowest read (3.319 ns) leaves 6.7 ns for the
compare and first-failure logic. The worst hold path is a register-to-register copy of the address
in the self-test; the paths through the user's mux into the macro keep 0.351 ns at the fast
corner. ORFS's own final report gives the same slacks (3.263 and 0.157 ns), since it times the
same SPEF with the same SDC. Two runs of `make flow` gave the same figures to the last digit.

`doc/flow_layout.png` is ORFS's placement picture of the finished layout (`final_placement` in
`build/flow/reports/`): the pins of the macro's ports and the user's port on all four sides.

## Traps met

- This build's OpenSTA reports per corner through scenes: `report_worst_slack` has no `-corner`,
  so the bench reads `report_checks -scenes CORNER -format slack_only`, whose table has one row for
  each path group (clk, and asynchronous for the reset's recovery and removal).
- `check_setup -verbose` writes nothing when the design is clean, so the bench's script appends an
  end mark, and a report without it fails.
- ORFS copies the SDC to `results/.../1_2_yosys.sdc` and reads it from there, so a path relative to
  `[info script]` misses the generated file.
- ngspice's control language: a vector made after a run belongs to that run's plot and is gone at
  the next run, so every vector a search keeps is made before the first run; `<` and `>` in an
  `if` line are taken as redirections, so the bench compares with `lt`, `gt` and `ge`.
- `signoff sim` empties its folder at each call, so `make macro-timing` gives each bench its own
  `--out` and all five corners in one call; the read bench runs with `-j 1` (one whole-macro run
  at a time).
- The read bench measures Q on discharging reads only. On a read of 0 after a read of 1, Q falls as
  LAT opens, 0.78 ns before the discharging reads' Q at ff_cold, -40 C, so the earliest Q comes
  from the CLK-to-RWL time (above).

## What CI needs

CI must run `make flow` before `signoff run`, with ORFS in `$FLOW_HOME` (`/opt/orfs/flow`),
`openroad`, `yosys` (with its built-in slang front end) and OpenSTA's `sta` on PATH, the kit's
sky130_fd_sc_hd Liberty under `$PDK_ROOT`, and the self-test RTL at `rtl/nailrf_bist.sv`. The flow
takes about 2 minutes. `make macro-timing` is not part of CI: it takes about 40 minutes and its
output is committed.
