# nailrf

nailrf is a 16-word x 16-bit register-file macro for an edge inference accelerator, on SKY130 at
1.8 V, at transistor level (sky130_fd_pr nfet_01v8 and pfet_01v8 only). It has one differential
write port and one single-ended read port. Each read bitline is precharged through a feedback
divider to a set margin above the trip point of its own sense PMOS (threshold-tracking
precharge), and the column's virtual-ground line is released as soon as the bit is detected, so
the bitline swing ends early (Heselhaus and Noll, "A sensing circuit for single-ended read-ports
of SRAM cells with bit-line power reduction and access-time enhancement", Sections 2 and 3,
Fig. 2; the local release inverter of Fig. 9). Inputs are captured at CLK rise; CLK high is the
access phase, CLK low the precharge phase.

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

RESULTS_TABLE

## Commands

    make setup && make      # installs what the project uses, then the main job: the pattern at tt
    make test               # what CI runs: generator checks, short tests, signoff run on each configuration

`make bench B=margin C=ss_hot` runs one bench at one corner while designing.

The project needs `signoff`, the machine's sign-off command (`signoff help`); `make test` runs
`signoff run` whole on each configuration in `signoff/`. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed stands in `signoff/pending`.
It also needs ngspice and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: bitcell, sense, column, wdrv, dout, wldrv, dff, ctrl. Typed out by a committed script beside its output: `nailrf.sp` (the top, by `gen_nailrf.py`) and `decoder.sp` (by `gen_decoder.py`). |
| `benches/` | plain ngspice decks and command benches, one a figure; `pattern.sp`, `pattern200.sp`, `read.sp` and `power.sp` are typed out by `gen_benches.py` |
| `signoff/` | `nailrf.toml` (cells, benches, the project's own rows), `nailrf.limits.toml` (the locked limits, an equal copy), `pending` (what is not met or not built yet) |
| `tests/` | short tests of the project's own measurement code; `tests/cases/` their inputs |
| `docs/` | `design-notes.md` (design failures met, with cause, fix and run), `review.md` (the design review's findings and their tests) |
