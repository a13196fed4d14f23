# nailrf

nailrf is a 16-word by 16-bit register-file macro for an edge inference accelerator. It is built
on SKY130 at 1.8 V at transistor level, from the kit's nfet_01v8 and pfet_01v8 devices alone. It
has one differential write port and one single-ended read port.

Each read bitline is precharged through a feedback divider to a set margin above the trip point of
its own sense PMOS. This is the threshold-tracking precharge. The column's virtual-ground line is
released as soon as the bit is detected, so the bitline swing ends early. Both come from Heselhaus
and Noll, "A sensing circuit for single-ended read-ports of SRAM cells with bit-line power
reduction and access-time enhancement" (Sections 2 and 3, Fig. 2, and the local release inverter
of Fig. 9).

The macro captures its inputs at CLK rise. CLK high is the access phase and CLK low the precharge
phase. A March C- self-test (`rtl/nailrf_bist.sv`) sits beside the macro and is reached through
TEST_EN. A real-number SystemVerilog model (`model/nailrf.sv`) stands in for the macro in your
logic simulations. `doc/datasheet.md` tells you how to use the macro.

```
 CLK ─► ctrl ─► PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B     (ordered phases)
 RA[3:0] RE ─► dff x5 ─► predec(read)  ─► P lines ─► rowdrv x16 ─► RWL[15:0] ─┐
 WA[3:0] WE ─► dff x5 ─► predec(write) ─► P lines ─► rowdrv x16 ─► WWL[15:0] ─┤
 D[15:0]    ─► din x16 (dff + write driver) ─► WBL/WBLB[15:0] ────────────────┤
                              column x16 (16 bitcells + sense, RBL, RVG) ◄────┘
                                       │ X[15:0] (domino digit line)
                              dout x16 (X precharge and keeper, clocked inverter, Q keeper) ─► Q[15:0]
```

## Results

All figures below come from one CI run (`.ci/run` on a clean clone of commit 1e0058c, with an
empty HOME). It ran `signoff run -j 5` whole on the six configurations in `signoff/`. The five
drawn-block configurations (column, rowdrv, predec, din, dout) ended SIGNOFF PASS.
`signoff/nailrf.toml` ended SIGNOFF OPEN: 38 of 40 rows met, the two misses (power and CLK to RWL)
stand in `signoff/pending`, and all five planted faults were caught. CI took 44 min 45 s on 8 cores (the new block configurations cost about 3 min: rowdrv 2 min 44 s, as it extracts the column for its load, the others 13 s or less).

The read column, the row drivers, the predecoders, din and dout are their extracted layouts
(capacitance only). ctrl, the address registers and the sense in the tracking and loop benches are
schematics, and the straps between blocks are estimates (`cells/nailrf_wires.sp`). "tt" is 1.8 V
at 27 C. The worst case is taken over tt, ss_hot, ff_cold, fs_cold and sf_hot, at -40 and 125 C
where the row asks for both.

| row | limit | tt | worst (where) | state |
|---|---|---|---|---|
| pattern at 100 MHz, bits wrong of 768 | 0 | 0 | 0 (all five corners) | met |
| pattern at 200 MHz, bits wrong (stretch) | 0 | 0 | tt only | met |
| read access, RWL 50% to Q 50% | 2.0 ns | 0.880 / 0.900 ns (-40 / 125 C) | 1.430 ns (ss_hot, 125 C) | met |
| read access (stretch) | 1.2 ns | as above | 1.430 ns (ss_hot, 125 C) | missed |
| bitline noise margin, settled, trip on a 12 mV/ns fall | 80 mV | 207.7 / 127.8 mV | 100.8 mV (fs_cold, 125 C) | met |
| hold at 125 C, output bits flipped | 0 | 0 | 0 | met |
| read bitline swing | 0.9 V | 0.774 / 0.709 V | 0.812 V (sf_hot, -40 C) | met |
| margin, mean minus 3 sigma of 40 draws, trip on a 12 mV/ns fall | 40 mV | 135.1 mV | tt only | met |
| tracking, correlation of Vpre with VDD - abs(Vth) of MP3, 40 draws | 0.6 | 0.937 | tt only | met |
| average power, 100 MHz, write and read alternating | 1.0 mW | 1.151 mW | tt only | missed, pending |
| precharge loop phase margin | 45 deg | 83.2 / 86.4 deg | 62.0 deg (fs_cold, -40 C) | met |
| precharge start-up from 0 V, settle to 10 mV | 5.0 ns | 2.58 / 3.00 ns | 4.75 ns (ss_hot, 125 C) | met |
| model access against the transistors' | 15 % | 4.03 % | 5.28 % (sf_hot) | met |
| self-test around the model, checks that fail | 0 | 0 | no corner | met |
| self-test reset, unknown outputs after reset | 0 | 0 | no corner | met |
| self-test flow, worst setup / hold slack at 100 MHz, 5% derate | 0 ns | | 3.086 / 0.155 ns | met |
| self-test flow, violations after detailed routing | 0 | | 0 | met |

The project's own rows (`signoff/nailrf.toml`) in the same run:

| row | limit | worst (where) | state |
|---|---|---|---|
| CLK rise to the addressed RWL | 1.5 ns | 1.602 ns (ss_hot, -40 C) | missed, pending |
| replica's address slack against the real P lines | 100 ps | 273 ps (ff_cold, -40 C) | met |
| SE_B high ahead of MP4's turn-on at CLK fall | 50 ps | 101 ps (ff_cold, -40 C) | met |
| stray or missed wordlines over the 7-to-8 and 15-to-0 address steps | 0 | 0 | met |
| each CLK-rise and CLK-fall phase step | 150 ps | 161.7 ps (ff_cold) | met |
| SE_B high ahead of PRE_B and PREX_B falling at CLK fall | 50 ps | 134 ps (ff_cold) | met |
| gated lines switching in a cycle that does not use them | 0 | 0 | met |
| write, WWL 50% to the cell flipped, drawn din | 1.0 ns | 0.311 ns (ss_hot) | met |
| read errors, and Q holding through write and idle cycles | 0 | 0 | met |
| CLK held high at 125 C, time Q holds | 1000 ns | the whole 2 us run at every corner | met |
| a write of another row lowering a floating RBL | 27 mV | 11.0 mV (ff_cold, 125 C) | met |
| margin at sf, 1.62 V, -40 C, trip on a 12 mV/ns fall | 80 mV | 104.6 mV | met |

Each drawn block's own row, from its configuration: rowdrv RSELB to far-end RWL 0.132 ns (0.15 ns
budget, ss_hot), predec address to P line 0.461 ns (0.5 ns, ss_hot), din WDEN to the write line
at 10% 0.281 ns (0.4 ns, fs_cold), dout X to Q 0.160 ns (0.2 ns, ss_hot).

The five planted faults are a write-driver gate slip (drawn into din), a WBL strap drawn beside
RBL, the divider's MN5 drawn at half its length, the trip sink's gates drawn on VSS, and the
self-test's first failure overwritten by a later one. Each is caught by the row it aims at.

Power is over its limit because the drawn din and dout carry their wiring: din takes 0.243 mW
(each register's clock nets carry 8 to 10 fF of wire in the 31 um tile) and dout 0.136 mW, against
about 0.11 and 0.067 mW as schematics. CLK to RWL is over its budget because REN waits for ctrl's
delay chain, whose steps are set at ff_cold. Both stand in `signoff/pending` with their figures.

The read access misses its 1.2 ns stretch row by 0.230 ns at ss_hot, 125 C. Most of the read is
the rise of the sense node y, and the start-up row (4.75 ns against 5.0 ns) bounds a wider sense
PMOS. `doc/design-notes.md` records each attempt.

Q is not valid between the earliest (0.793 ns) and the latest (3.028 ns) CLK-to-Q of a read,
because a held 1 falls as the output stage opens and returns when the bit is read. The datasheet
explains it.

![read at tt](doc/read_tt.png)

`doc/read_tt.png` shows one column read at tt on the extracted column. It is made by
`doc/plots/datasheet.py` from the colread bench's stimulus. RBL settles above the trip level in
precharge (u is the divided bitline) and falls on a read of 1. RVG is released when y rises, and
RBL and RVG then share charge. On the read of 1 after 1, Q falls as the output stage opens and
returns when X falls.

![drawn column](doc/column.png)

`doc/column.png` (made by `layout/png.py` from `make layout`) shows the 16 cells over the sense.
The column is 5.0 um wide and 103.8 um tall.

## Commands

You need the machine's sign-off command, `signoff` (see `signoff help`), with ngspice, Magic,
Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and the SKY130 kit under
`$PDK_ROOT`. Set up and run the main job (the read and write pattern on the whole macro at tt, with
the drawn blocks extracted) with:

    make setup && make

Run the tests, as CI does, with:

    make test

`make test` runs the generator checks, the short tests of the project's measurement code, the
drawn blocks, the self-test's flow, and then `signoff run` whole on each configuration in
`signoff/`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every row that failed stands in `signoff/pending`.

While you design, `make bench B=margin C=ss_hot` runs one bench at one corner. Three longer runs
stay outside CI, and their results are recorded in `doc/design-notes.md`:

| command | what it does | time |
|---|---|---|
| `make model-params` | the model's parameters at the five corners, one after the other | about 40 minutes |
| `make macro-timing` | the macro's setup, hold and clock-to-Q for the self-test's SDC | about half an hour |
| `make bist-spice` | the self-test driving the transistor macro through ngspice's d_cosim at tt | about an hour |

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: bitcell, sense, column, column_wires and sense_wires (the drawn column's wire loads, for the schematic benches), rowdrv, din (dff and wdrv), dout, dff and ctrl. `nailrf.sp` (the top, devices only), `nailrf_split.sp` (the same top with one supply port a block group, for the power split) and `nailrf_wires.sp` (the straps between blocks, which the benches place beside the macro) are typed out by `gen_nailrf.py`, and `predec.sp` by `gen_predec.py`. |
| `layout/` | one Magic script a drawn block, from the kit's device generators: `column.tcl` (the read column, with `sense.tcl`), `rowdrv.tcl`, `predec.tcl`, `din.tcl` and `dout.tcl`; `make layout` writes `build/layout/BLOCK.gds` and the extractions that the command benches read. `png.py` draws `doc/BLOCK.png` |
| `benches/` | plain ngspice decks and command benches, one a figure. `pattern.sp`, `pattern200.sp`, `read.sp` and `power.sp` are typed out by `gen_benches.py`. |
| `signoff/` | `nailrf.toml` (cells, benches, the project's own rows and the planted faults), `nailrf.limits.toml` (the locked limits, an equal copy), one configuration a drawn block (`column.toml`, `rowdrv.toml`, `predec.toml`, `din.toml`, `dout.toml`: DRC, LVS, extraction and one row on the block alone) and `pending` (what is not met or not built yet) |
| `tests/` | short tests of the project's measurement code, with their inputs in `tests/cases/` and the planted faults (patches applied to a copy) in `tests/faults/` |
| `model/` | `nailrf.sv`, the real-number model, and `params/CORNER.svh`, its parameters at each corner (`make model-params`) |
| `rtl/` | `nailrf_bist.sv`, the March C- self-test |
| `flow/` | the self-test's stock ORFS flow at 100 MHz on sky130_fd_sc_hd (`make flow`), its SDC, and `macro_timing.sdc`, written by `macro_timing.py` from `make macro-timing` |
| `doc/` | `datasheet.md` (the user guide), `design-notes.md` (design failures met, with cause, fix and run), `design_review.rst` (the review table), and the plots with `plots/datasheet.py`, which makes them (`make plots`) |
