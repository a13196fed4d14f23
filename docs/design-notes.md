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

**`<` inside an ngspice `let` is a redirect.** Seen: the phases bench read 16 wrong wordlines.
Fix: `lt`. **A failed `.meas` in a `let` leaves the sum unchanged.** Seen: a missing Q left
bit_errors at 0 in the pattern bench's own test. Fix: each sample also counts into `nok`, and
samples not taken count as wrong bits (tests/test_pattern_measure.py).
