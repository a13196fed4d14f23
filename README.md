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
Magic from the kit's device generators, and the macro's benches simulate its extraction.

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

All figures come from the schematic (transistors with estimated wire loads; no block is drawn
yet), from `signoff run -j 6 signoff/nailrf.toml` in `.ci/run` on a clean clone of commit
"Bound signoff's parallel runs by memory" (SIGNOFF OPEN, CI wall time 13 min 20 s, 8 cores). "tt"
is 1.8 V, 27 C; the worst is over tt, ss_hot, ff_cold, fs_cold and sf_hot, at -40 and 125 C where
the row asks for both.

| row | limit | tt | worst (where) | state |
|---|---|---|---|---|
| pattern at 100 MHz, bits wrong of 768 read (function_tt, function_corners) | 0 | 0 | 0 (all five corners) | met |
| pattern at 200 MHz, bits wrong (stretch) | 0 | 0 | tt only | met |
| read access, RWL 50% to Q 50% | 2.0 ns (stretch 1.2) | 0.670 ns (-40 C) | 0.987 ns (ss_hot, 125 C) | met on the schematic; the extracted column is pending |
| bitline noise margin | 80 mV | 426 / 133 mV (-40 / 125 C) | 106 mV (fs_cold, 125 C) | met on the schematic |
| hold at 125 C, output bits flipped | 0 | 0 | 0 | met on the schematic |
| read bitline swing | 0.9 V | 0.891 / 0.765 V | 0.945 V (ff_cold, -40 C) | missed at ff_cold and sf_hot, -40 C: pending |
| margin, mean - 3 sigma of 40 draws | 40 mV | 216 mV | tt only | met |
| tracking: correlation of Vpre with the trip level, 40 draws | 0.6 | 0.036 | tt only | missed: pending |
| average power, 100 MHz, write and read alternating | 1.0 mW | 0.806 mW | tt only | met |
| precharge loop phase margin | 45 deg | 76.2 deg | 74.4 deg (ss_hot) | met |
| precharge start-up from 0 V, settle to 10 mV | 5.0 ns | 1.50 ns | 1.74 ns (ss_hot) | met |
| model agreement, self-test bench, reset test, flow slack and routing | | | | not built yet: pending |

The project's own rows (signoff/nailrf.toml) are all met in the same run: no stray or missed
wordline over the 7-to-8 and 15-to-0 address steps; every phase step at least 161 ps (ff_cold)
against 150 ps; write 0.29 ns at worst (ss_hot) against 1.0 ns; no read error; Q holds through
write and idle cycles; with CLK held high at 125 C, Q held for the whole 2 us run at every corner.
`signoff/pending` lists every row not met and every part not built yet, with its figure.

![read at tt](docs/read_tt.png)

`docs/read_tt.png` (schematic, made by `docs/plots/read_waveform.py` from the colread bench's
stimulus at tt): RBL settles above the trip level in precharge (u is the divided bitline), falls on
a read of 1, RVG is released when y rises, and RBL and RVG then share charge.

## Commands

    make setup && make      # installs what the project uses, then the main job: the pattern at tt
    make test               # what CI runs: generator checks, short tests, signoff run on each configuration

`make bench B=margin C=ss_hot` runs one bench at one corner while designing.

The project needs `signoff`, the machine's sign-off command (`signoff help`); `make test` runs
`signoff run` whole on each configuration in `signoff/`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands in `signoff/pending`.
It also needs ngspice, Magic and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: bitcell, sense, column, column_wires (the column's estimated wire loads, for the schematic benches), wdrv, dout, wldrv, dff, ctrl. Typed out by a committed script beside its output: `nailrf.sp` (the top, by `gen_nailrf.py`) and `decoder.sp` (by `gen_decoder.py`). |
| `layout/` | `column.tcl`, the Magic script that draws the read column from the kit's device generators (`make layout` writes `build/layout/column.gds`), `sense.tcl`, the sense drawn from its device table, and `png.py`, the picture in `doc/column.png` |
| `benches/` | plain ngspice decks and command benches, one a figure; `pattern.sp`, `pattern200.sp`, `read.sp` and `power.sp` are typed out by `gen_benches.py` |
| `signoff/` | `nailrf.toml` (cells, benches, the project's own rows and planted faults; the macro simulates the extracted column), `nailrf.limits.toml` (the locked limits, an equal copy), `column.toml` (the drawn column: DRC, LVS, extraction and a read through it alone), `pending` (what is not met or not built yet) |
| `tests/` | short tests of the project's own measurement code; `tests/cases/` their inputs; `tests/faults/` the planted faults (patches applied to a copy) |
| `doc/` | `design-notes.md` (design failures met, with cause, fix and run), `design_review.rst` (the review table: each finding, its case, severity, fix, test and state), the plots and the script that makes the read plot |
