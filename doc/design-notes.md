# nailrf design notes

Each design failure met: what was seen, its cause, the fix, and the run that shows it. Runs are
`signoff sim signoff/nailrf.toml BENCH --corner C` on the schematic (with wire-load estimates)
unless said otherwise. A limit still missed carries its recorded attempts.

## Read column (sense, column, dout)

**False 1 after the hand-over at every corner.** Seen: RBL dropped 110 to 380 mV when PRE fell and
y rose in an access with no word line. Cause: MN6's channel charge (the divider's bottom leg,
gated by PRE) lands on u, and CC carries it to RBL. Fix: CP_u, a PMOS capacitor from PRE_B to u
that returns the charge as PRE_B rises, and MN6 shortened to L=3. Run: margin at every corner
(v_start_v, RBL just before the ramp).

**Margin 37 mV at ss, -40 C.** Seen: Vpre fell 0.3 V. Cause: MN5 (the NMOS top leg, gate VDD) too
strong against MN6. Fix: MN5 W=0.6, L=1. Run: margin --corner ss_hot --at temp=-40.

**Margin over 500 mV cold against about 200 mV hot.** Cause: a long MP5 (|Vth| about 0.95 V) is
nearly off cold, so the top leg's resistance rises. Fix: MP5 L=0.25. Run: margin at ss_hot and
ff_cold, both temperature ends.

**Sense too slow.** Seen: RWL to X 480 ps at tt, 125 C. Cause: MP3 at L=0.25, W=1.5. Fix: MP3
L=0.15, W=3 (310 ps). Run: a column read at tt.

**MN8 loaded RBL with 50 fF.** Cause: the weak keeper of y, gated by RBL, was L=16. Fix: MN8 L=1.
Run: hold at every corner, 125 C.

**Swing 0.91 to 1.23 V against the 0.9 V limit (first cut, colread at every corner).** Cause: with
MN1 (gate Q) on RVG, every cell storing 1 hangs its MN1 channel and inner node on RVG, so
C_BL/(C_BL + C_VG) was 0.34 (AC run at tt) instead of 0.65; RBL fell about 5 V/ns, so RVG was
released only at 0.17 to 0.40 V and the bitline then shared down to a third of that. Attempts:
(1) read stack 0.84 to 0.42 and the local inverter of y skewed (N 1.0 / P 0.42) to release at a
lower y: 0.95 to 1.10 V; (2) plus MP3 and MP7 W=1 and CC W=6: 0.95 to 1.11 V, a weaker MP3 slowed
y and lowered the release level; (3) the read stack swapped, MN2 (gate RWL) on RVG and MN1 (gate Q)
on RBL, so a stored 1 loads RBL instead: C ratio 0.76 to 0.93, colread swing 0.60 to 0.87 V at
all ten corner and temperature points. Kept: (3), a departure from architecture sections 1 and 3
(the read port's source still goes to the virtual ground, as in the reference's proposed cell,
Heselhaus and Noll, Section 2, Fig. 1). The macro read bench reads about 0.1 V more swing than
colread (tt, -40 C: 0.891 against 0.775 V); its figures stand in the README's table. Runs:
`signoff sim signoff/nailrf.toml colread --corner C --at temp=T`, then `read`.

**Tracking correlation 0.036 against the 0.6 limit (tracking at tt, 40 draws, seeds 1 to 40).**
Analysis: fitting the 40 draws against each device's threshold gives Vpre = -0.40 MP3 + 0.71 MP5
+ 0.17 MN5 - 0.19 MN6 and Vtrip = -0.69 MP3 + 0.24 MN8 (volts per volt). MP5's sigma (12 mV)
exceeds MP3's (9.6 mV), and MP3 moves Vpre only 0.4:1 because MP5's drop grows as RBL falls (its
gate is on VSS, so its Vsg is RBL). Attempts: (1) MP3 W 3 to 1.5 and MP5 four times the area at
the same W/L: correlation 0.369, but the cold margin rose to 472 mV at tt, -40 C, colread swing
reached 0.956 V at ff_cold, -40 C, and the margin's sigma 64 mV at ss_hot, -40 C; (2) MP5 L=1,
W=4.8 and MN5 L=2, W=1.2: 0.72, but the margin fell to 87 mV at ss_hot, -40 C with RBL 24 mV above
the trip after the hand-over; with MN5 back at 1/0.6, 0.63, but no trip was found at fs_cold,
-40 C (margin above the ramp's 525 mV); (3) MP5 0.5/4.8: hot margins 62 to 76 mV, under the
80 mV limit (L=1, W=9.6 worse); (4) MP3 W=0.75 with (1)'s MP5: 0.71, but the margin at ss_hot,
-40 C fell to 52 mV and colread read wrongly at ss_hot and sf_hot, -40 C. Kept: MP3 W=3, L=0.15 and MP5
W=1.2, L=0.25. Only a long MP5 lifts the tracking, and a long MP5 is nearly off
cold, which stretches the margin across temperature. Not yet tried: a top leg whose drop does not
depend on RBL, or more divider current through a large-area MP5. The row stays pending.

**No trip at fs_cold, -40 C.** Seen: 33 of 40 margin draws found no trip. Cause: an L=1 MP5 is
nearly off cold, so the margin exceeded the ramp. Fix: MP5 kept at L=0.25. Run: margin --corner
fs_cold --at temp=-40.

**Vpre collapsed at ss_hot, -40 C (0.64 V, margin 52 mV).** Cause: MP3 W=0.75 cannot carry the
divider current at slow PMOS, cold. Fix: MP3 kept at W=3. Run: colread --corner ss_hot --at temp=-40.

**Still open in the column.** RBL lands -112 to +49 mV from Vpre when PRE falls (MN6's charge and
CP_u's do not cancel across temperature; margin's v_start_v - v_pre_v); hold droop 5.6 mV at
ss_hot, 125 C, against the 5 mV leakage budget (not analysed); cold margins of 300 to 495 mV
against the 100 to 250 mV target.

**Mismatch draws differ with ngspice's start-up settings.** Seen: the same margin sample decks
gave correlation 0.36 under a plain start-up file and 0.036 under the configuration's (which sets
ngbehavior=hsa). The draws themselves change; with a 40-draw standard error near 0.15 the figure
is only as good as its draws. The tracking figure quoted is signoff's run.

## Timing path (dff, decoder, wldrv, ctrl)

**CLK rise to RWL 1.53 ns at tt.** Cause: three stages a phase line (NOR, two inverters), tap loads
on the slow chain, and a stage before REN. Fix: each phase line driven from its gate, a buffer on
each tap, NAND4 gating: 1.45 ns at ss_hot. Run: phases at ss_hot (t_clk_rwl_ns).

**LAT fell 785 ps after the far-end RWL; precharge began 1.78 ns after CLK fall.** Cause: one tap
served both the access rise and the LAT/WDEN fall. Fix: separate taps for the LAT/WDEN fall and
for the precharge fall: the fall sequence takes 1.58 ns at ss_hot. Run: phases (t_fall_seq_ns).

**The replica, not the chain, set REN at ff_cold (524 against 500 ps).** Cause: the replica was
clocked two stages late from the buffered clock. Fix: the replica clocked from the CLK pin. Run:
phases at ff_cold.

**gap_en_pre_fall_ps 141.8 at ff_cold.** Cause: WDEN's NAND4 PMOS at 1.0 was slow to restore.
Fix: 1.26 (174 and 180 ps for the two fall gaps). Run: phases at ff_cold.

## Benches and simulation

**A macro bench took 14 minutes for 70 ns.** Cause: ngspice's expansion of the kit's device
subcircuits (each carries its binned models) grows faster than linearly with the 3,500 devices:
268 s of 273 s went there (`rusage all`), the transient itself took 5 s. Fix: `set skywaterpdk`
and `set ngbehavior=hsa` in the configuration's [spice] init; an 800-device inverter chain went
from 6.2 s to 1.4 s of expansion with identical delays at tt, and mismatch still draws.

**The pattern bench timed out at signoff's 30 minutes at tt.** Cause: `.tran 20p` caps ngspice's
step at 20 ps (25,500 forced points over 510 ns), and the operating point of the whole macro cost
about 120 s of 167 very expensive iterations (`rusage all` on the read deck). Fix: the macro decks
start from `.ic` on the cells with `uic` (10 ns of precharge from power-up before the first edge),
a 100 ps step cap, KLU and device bypass: the read deck went from 4.5 min to 1.0 min with its
figures within 0.3 %, and the pattern at tt ran in 7.5 min with 0 errors of 768 bits
(`signoff sim signoff/nailrf.toml pattern --corner tt`).

**CI's pattern at fs_cold was killed (ngspice exit -9).** Seen: the kernel's out-of-memory killer
ended one of eight whole-macro ngspice runs, each holding about 3 GB (the kit's device
subcircuits carry their binned models into each of the 3,500 devices). Fix: `make signoff` gives
`signoff run -j` one core per 3.5 GB of available memory (6 on this 24 GB machine); the rerun on a
clean clone ended SIGNOFF OPEN in 13 min 20 s.

**Results of `.meas` lines in the netlist part are not visible inside `.control`.** Seen: the write
bench's worst-case `let` lines failed ("vsup is not available"). Fix: every measure of a bench
whose figures are computed sits inside its `.control` block (signoff sim write --corner tt).
**A second `.option seed` after the header is ignored** (ngspice warns of multiple seeds and keeps
the first). Fix: benches/tracking.py rewrites the seed line of its header copy instead of
appending one; tests/test_tracking.py checks there is exactly one.
**`.tran 2p` made the phases bench take 7 minutes;** 10p takes about 2.5 with the same gaps.

**`<` inside an ngspice `let` is a redirect.** Seen: the phases bench read 16 wrong wordlines.
Fix: `lt`. **A failed `.meas` in a `let` leaves the sum unchanged.** Seen: a missing Q left
bit_errors at 0 in the pattern bench's own test. Fix: each sample also counts into `nok`, and
samples not taken count as wrong bits (tests/test_pattern_measure.py).
