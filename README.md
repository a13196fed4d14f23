# nailrf

nailrf is a 16-word x 16-bit register-file macro for an edge inference accelerator, on SKY130 at
1.8 V, at transistor level (sky130_fd_pr nfet_01v8 and pfet_01v8 only). It has one differential
write port and one single-ended read port. Each read bitline is precharged through a feedback
divider to a set margin above the trip point of its own sense PMOS (threshold-tracking
precharge), and the column's virtual-ground line is released as soon as the bit is detected, so
the bitline swing ends early (Heselhaus and Noll, "A sensing circuit for single-ended read-ports
of SRAM cells with bit-line power reduction and access-time enhancement", Sections 2 and 3,
Fig. 2; the local release inverter of Fig. 9). Inputs are captured at CLK rise; CLK high is the
access phase, CLK low the precharge phase. One read column (16 cells and its sense) is drawn in
Magic from the kit's device generators, and the macro's benches simulate its extraction. A
real-number SystemVerilog model (`model/nailrf.sv`) takes its timing and margin from block
simulations at each corner, and a March C- self-test (`rtl/nailrf_bist.sv`), closed at 100 MHz on
sky130_fd_sc_hd, reaches the macro through TEST_EN. `doc/datasheet.md` is the user guide.

```
 CLK ─► ctrl ─► PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B     (ordered phases)
 RA[3:0] RE ─► dff x5 ─► decoder(read)  ─► wldrv x16 ─► RWL[15:0] ─┐
 WA[3:0] WE ─► dff x5 ─► decoder(write) ─► wldrv x16 ─► WWL[15:0] ─┤
 D[15:0]    ─► dff x16 ─► wdrv x16 ─► WBL/WBLB[15:0] ──────────────┤
                              column x16 (16 bitcells + sense, RBL, RVG) ◄┘
                                       │ X[15:0] (domino digit line)
                              dout x16 (precharge, keeper, latch) ─► Q[15:0]
```

## Results

All figures come from `signoff run -j 6` in `.ci/run` on a clean clone of commit "Review reading:
comments name their runs, CLK to RWL in the macro and the wordline stand-in recorded, MN12 fault
patch regenerated on the current sense" (the same figures as the run on the commit before it).
`signoff/column.toml` ended SIGNOFF PASS, and `signoff/nailrf.toml` ended SIGNOFF PASS with 37 of
37 rows met and all five planted faults caught. CI took 37 min 35 s on 8 cores, over the 30 minutes
aimed at. The read column is the extracted layout (capacitance only). Every other block is its
schematic with estimated wire loads. Tracking and the loop use the column's schematic with the
drawn column's wire loads. "tt" is 1.8 V, 27 C. The worst case is over tt, ss_hot, ff_cold, fs_cold
and sf_hot, at -40 and 125 C where the row asks for both.

| row | limit | tt | worst (where) | source | state |
|---|---|---|---|---|---|
| pattern at 100 MHz, bits wrong of 768 read (function_tt, function_corners) | 0 | 0 | 0 (all five corners) | extracted column in the macro | met |
| pattern at 200 MHz, bits wrong (stretch) | 0 | 0 | tt only | extracted column in the macro | met |
| read access, RWL 50% to Q 50% | 2.0 ns (stretch 1.2) | 1.003 / 1.016 ns (-40 / 125 C) | 1.625 ns (ss_hot, 125 C) | extracted column in the macro | met; stretch missed |
| bitline noise margin, settled | 80 mV | 220 / 158 mV | 119.8 mV (fs_cold, 125 C) | extracted column | met |
| hold at 125 C, output bits flipped | 0 | 0 | 0 | extracted column | met |
| read bitline swing | 0.9 V | 0.765 / 0.717 V | 0.827 V (ff_cold, -40 C) | extracted column in the macro | met |
| margin, mean - 3 sigma of 40 draws | 40 mV | 176 mV | tt only | extracted column | met |
| tracking: correlation of Vpre with VDD - abs(Vth) of MP3, 40 draws | 0.6 | 0.971 | tt only | schematic column | met |
| average power, 100 MHz, write and read alternating | 1.0 mW | 0.852 mW | tt only | extracted column in the macro | met |
| precharge loop phase margin | 45 deg | 97.3 / 89.1 deg | 71.4 deg (fs_cold, -40 C) | schematic column | met |
| precharge start-up from 0 V, settle to 10 mV | 5.0 ns | 1.59 / 2.59 ns | 4.17 ns (ss_hot, 125 C) | extracted column | met |
| model agreement: model access against the extracted transistors' | 15 % | 2.73 % | 4.48 % (ff_cold) | model against extracted column in the macro | met |
| self-test around the model: checks that fail (logic_bench) | 0 | 0 | no corner | model (Icarus) | met |
| self-test reset: unknown outputs after reset (logic_reset) | 0 | 0 | no corner | RTL (Icarus) | met |
| self-test flow, worst setup / hold slack at 100 MHz, 5% derate (logic_setup, logic_hold) | 0 ns | | 3.263 / 0.157 ns (slow / fast sky130_fd_sc_hd) | routed self-test (ORFS) | met |
| self-test flow, violations after detailed routing (logic_route) | 0 | | 0 | routed self-test (ORFS) | met |

The project's own rows (`signoff/nailrf.toml`) are met in the same run:

| row | limit | worst (where) |
|---|---|---|
| stray or missed wordlines over the 7-to-8 and 15-to-0 address steps | 0 | 0 |
| each CLK-rise and CLK-fall phase step | 150 ps | 159.6 ps (ff_cold) |
| SE_B high ahead of PRE_B and PREX_B falling at CLK fall | 50 ps | 81.7 ps (ff_cold) |
| SE_B, PREX_B or PREW_B switching in a cycle that does not use it | 0 | 0 |
| write, WWL 50% to the cell flipped | 1.0 ns | 0.292 ns (ss_hot) |
| read errors, Q holding through write and idle cycles | 0 | 0 |
| CLK held high at 125 C, time Q holds | 1000 ns | whole 2 us run, every corner |
| a write of another row lowering a floating RBL | 27 mV | 11.4 mV (ff_cold, 125 C) |
| margin at sf, 1.62 V, -40 C | 80 mV | 110.7 mV |

The five planted faults are a write-driver gate slip, a WBL strap drawn beside RBL, the divider's
MN5 drawn at half its length, the trip sink's gates drawn on VSS, and the self-test's first failure
overwritten by a later one. Each is caught. The self-test was run once through d_cosim on the
transistor macro at an earlier commit (`make bist-spice`), and it reached DONE at 1670.2 ns with
FAIL low. `signoff/column.toml` passes DRC in both decks, LVS, and a read through the extracted
column alone. `signoff/pending` is empty.

The power bench prints each block group's share. At tt the read columns draw 0.379 mW, the phase
generator 0.226 mW, the input registers 0.086 mW, the output stages 0.067 mW, the write drivers
0.056 mW, the decoders 0.024 mW and the wordline drivers 0.014 mW. `doc/design-notes.md` records
how each share was brought down from the 1.180 mW of the first drawn column.

![read at tt](doc/read_tt.png)

`doc/read_tt.png` (extracted column, made by `doc/plots/datasheet.py` from the colread
bench's stimulus at tt): RBL settles above the trip level in precharge (u is the divided
bitline), falls on a read of 1, RVG is released when y rises, and RBL and RVG then share charge.

![drawn column](doc/column.png)

`doc/column.png` (made by `layout/png.py` from `make layout`): the 16 cells over the sense, 5 um
wide and 100.8 um tall.

## Commands

    make setup && make      # installs what the project uses, then the main job: the pattern at tt
    make test               # what CI runs: generator checks, short tests, signoff run on each configuration

`make bench B=margin C=ss_hot` runs one bench at one corner while designing. Longer runs, outside
CI, with their results recorded in `doc/design-notes.md`: `make model-params` (the model's
parameters at the five corners), `make macro-timing` (the macro's setup, hold and clock-to-Q for the
self-test's SDC) and `make bist-spice` (the self-test driving the transistor macro through
ngspice's d_cosim at tt, about an hour).

The project needs `signoff`, the machine's sign-off command (`signoff help`); `make test` runs
`signoff run` whole on each configuration in `signoff/`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands in `signoff/pending`.
It also needs ngspice, Magic, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, Yosys
and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: bitcell, sense, column, column_wires (the drawn column's wire loads, for the schematic benches), wdrv, dout, wldrv, dff, ctrl. Typed out by a committed script beside its output: `nailrf.sp` (the top) and `nailrf_split.sp` (the same top with one supply port a block group, for the power bench's split), both by `gen_nailrf.py` and `decoder.sp` (by `gen_decoder.py`). |
| `layout/` | `column.tcl`, the Magic script that draws the read column from the kit's device generators (`make layout` writes `build/layout/column.gds`), `sense.tcl`, the sense drawn from its device table, and `png.py`, the picture in `doc/column.png` |
| `benches/` | plain ngspice decks and command benches, one a figure; `pattern.sp`, `pattern200.sp`, `read.sp` and `power.sp` are typed out by `gen_benches.py` |
| `signoff/` | `nailrf.toml` (cells, benches, the project's own rows and planted faults; the macro simulates the extracted column), `nailrf.limits.toml` (the locked limits, an equal copy), `column.toml` (the drawn column: DRC, LVS, extraction and a read through it alone), `pending` (what is not met or not built yet) |
| `tests/` | short tests of the project's own measurement code; `tests/cases/` their inputs; `tests/faults/` the planted faults (patches applied to a copy) |
| `model/` | `nailrf.sv`, the real-number SystemVerilog model of the macro; `params/CORNER.svh`, its parameters at each corner, written by the model bench (`make model-params`) |
| `rtl/` | `nailrf_bist.sv`, the March C- self-test |
| `flow/` | the self-test's stock ORFS flow at 100 MHz on sky130_fd_sc_hd (`make flow`): `config.mk`, `run.sh`, the SDC, and `macro_timing.sdc`, the macro's setup, hold and clock-to-Q written by `macro_timing.py` from the corner runs (`make macro-timing`) |
| `doc/` | `datasheet.md` (the user guide), `design-notes.md` (design failures met, with cause, fix and run), `design_review.rst` (the review table: each finding, its case, severity, fix, test and state), the plots and `plots/datasheet.py`, which makes them (`make plots`) |
