## Precharge divider and trip point (second cut)

Runs are `signoff sim signoff/nailrf.toml BENCH --corner C` on the schematic with wire-load
estimates, at both temperature ends (`--at temp=-40,125` for colread, startup and loop; the margin
row runs both ends itself). Margins are from the rewritten margin bench (below). The ten points are
listed as tt, ss_hot, ff_cold, fs_cold, sf_hot, each at -40 C then 125 C.

### How the divider works now

The top leg has two parts with opposite temperature laws, and the trip point is set by a current
that tracks the divider's.

- The hot part is eight parallel strings of four 0.42/0.15 pfets (MP5), all in one n-well on RBL.
  Short and narrow is where this kit's PMOS threshold is lowest (0.917 V at W=0.42 against 0.971 V
  at W=3, ss, -40 C; 0.683 against 0.844 V at fs, -40 C), so the strings still carry current cold
  (but not at ss, 1.62 V, -40 C), where their overdrive follows VDD - 2|Vtp|. At tt, 27 C the
  drop is 0.21 V, 36 to 66 mV a device against a Vdsat of 260 to 380 mV, so the strings work in
  triode and carry 14.8 of 17.4 uA (MN5 2.6 uA).
- The cold part is MN5 at W=1.8, L=1.5 (gate on VDD). Its overdrive, |Vth3| + Vov3 - Vtn(u),
  rises cold, and it is off at 125 C at every corner. In this kit the NMOS threshold falls with
  length (about 0.69, 0.66 and 0.63 V at L = 1, 2 and 4 um, ss, -40 C), so L=1.5 gains overdrive
  without the gate area of a longer device, whose channel adds to u and RBL.
- MN12 (L=4, W=0.42, gate on G10) sinks current from y until y trips. Like MN6 (L=3, gate on
  VDD), it is a long NMOS in triode, so the trip asks MP3 for a fixed fraction of the divider
  current at every corner. Without it, y tripped once MP3 gave a few uA, about 0.1 V of u above
  the precharge level at -40 C, which cost the margin at ss, 1.62 V, -40 C (candidate B). Gated by
  G10, it turns off once y trips, so a read of 1 draws no static current through it.
- MN8 (gate on RBL) is kept. It is strong at 125 C and sets the trip current there.

The margin is then roughly the drop times C_BL/(C_BL + C_u), because u and RBL equalise through the
top leg after the hand-over. The term is visible as v_start_v below v_pre_v (85 mV at tt, -40 C).

### Chosen design (candidate D)

| point | margin_mv | v_pre_v | v_start_v | swing_v | t_rwl_q_ns | read_errors | settle_ns | phase_margin_deg |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 238.9 | 1.086 | 1.001 | 0.746 | 0.751 | 0 | 2.32 | 99.5 |
| tt, 125 C | 140.9 | 1.247 | 1.236 | 0.747 | 0.766 | 0 | 1.69 | 86.3 |
| ss_hot, -40 C | 128.4 | 0.710 | 0.673 | 0.486 | 1.043 | 0 | 2.74 | 98.4 |
| ss_hot, 125 C | 147.1 | 1.062 | 1.035 | 0.643 | 1.186 | 0 | 2.55 | 79.9 |
| ff_cold, -40 C | 169.3 | 1.227 | 1.152 | 0.796 | 0.525 | 0 | 1.36 | 96.8 |
| ff_cold, 125 C | 135.4 | 1.451 | 1.463 | 0.855 | 0.539 | 0 | 0.66 | 92.0 |
| fs_cold, -40 C | 223.7 | 0.989 | 0.916 | 0.656 | 1.006 | 0 | 1.34 | 82.6 |
| fs_cold, 125 C | 124.0 | 1.144 | 1.147 | 0.626 | 0.939 | 0 | 1.56 | 87.9 |
| sf_hot, -40 C | 210.9 | 1.115 | 1.045 | 0.774 | 0.591 | 0 | 2.24 | 106.8 |
| sf_hot, 125 C | 167.0 | 1.359 | 1.336 | 0.854 | 0.641 | 0 | 1.85 | 88.5 |

Margin from margin, swing_v, t_rwl_q_ns and read_errors from colread, settle_ns from startup,
phase_margin_deg from loop. Tracking at tt (40 draws): correlation 0.928, mean margin 226 mV,
sigma 2.8 mV; MP3 holds 0.870 of Vpre's variance, MP5 0.040, MN5 0.009, MN6 0.006 (1 - R^2 of the
fit 0.004). That mean is Vpre - Vtrip. `margin --corner tt` with its 40 draws (margin_mv, the lower
of the two levels) gives sigma 2.4 mV and mean - 3 sigma 158.5 mV.

Costs against candidate A: the read is slower (colread RWL to Q 1.19 ns at ss_hot, 125 C against
0.95 ns), because RBL must fall further and y charges against MN12 until it trips. MP5 holds 32
devices, all of one size and orientation.

### Candidates compared at the column

| candidate | margin_mv at the ten points | startup ss_hot -40 C | colread swing, errors | tracking | loop PM |
|---|---|---|---|---|---|
| A: MP5 four 3/0.15 in series, MN5 1/1 | 284 109 / 128 111 / 162 97 / 319 86 / 237 126 | 13.3 ns | 0.824 V max, 0 | 0.843 | 77.8 to 129.9 deg |
| B: MP5 eight strings of four 0.42/0.15, MN5 2.4/2 | 125 83 / 11 90 / 74 82 / 91 68 / 103 105 | 2.66 ns | 0.619 V max, 2 errors at ss_hot -40 C | 0.874 | 80.3 to 102.4 deg |
| C: B plus MN12 (0.42/4, gate G10) | 214 133 / 110 140 / 154 132 / 205 120 / 187 156 | 2.66 ns | 0.793 V max, 0 | 0.929 | 80.4 to 102.4 deg |
| D: C with MN5 1.8/1.5 | 239 141 / 128 147 / 169 135 / 224 124 / 211 167 | 2.74 ns | 0.855 V max, 0 | 0.928 | 79.9 to 106.8 deg |

A misses the margin at fs_cold, 125 C (86 mV, under the 100 mV aim) and exceeds 300 mV at fs_cold,
-40 C. Its start-up at ss_hot, -40 C takes 13.3 ns: MP5 is off there (Vsg 0.92 V against 0.96 V of
threshold) and MN5 saturates, so u no longer depends on RBL and RBL creeps up for 13 ns. The
margin bench then sees an unsettled level (0.862 V after 5 ns against 1.000 V at 40 ns). B settles,
but at ss_hot, -40 C the trip sits 0.1 V above u's precharge level, so it reads a stored 0 as 1.
C meets every row, but MN5's 4.8 um2 of gate loads RBL and u: RWL to Q at ss_hot, 125 C is 1.30 ns
(colread) and the macro read bench gives t_access_ns 1.368 there, over the 1.2 ns stretch row.
D halves that gate: 1.19 ns in colread, margins 124 to 239 mV, swing up to 0.855 V. D is kept.

### Attempts on the way (margin_mv at the ten points; startup at ss_hot, -40 C)

From A, one change at a time unless stated:

1. MN5 W=1.2, 1.4, 2, 3 (L=1): ss_hot, -40 C 42, 19, 1, 0 mV. At W=1.2 and 1.4 start-up 4.6
   and 2.4 ns, but fs_cold, -40 C stays at 306 and 293 mV. The balance between MN5 and MP5 is
   steep because MN5's overdrive at -40 C ranges from 0.10 V (fs) to 0.36 V (sf).
2. Five and six devices in the string (MN5 1.2 to 1.6): hot margins 101 to 158 mV, but fs_cold,
   -40 C 345 mV and ss_hot, -40 C 9 to 42 mV.
3. MN6 L=2 (more divider current): 79 to 345 mV, start-up 9.2 ns.
4. MP3 W=6 (CY W=3 to keep C_y at 3 C_n1): ss_hot, -40 C rises to 273 mV (less Vov3 in
   precharge), but fs_cold, -40 C 323 mV and start-up 7.0 ns, because u rises and MN5 saturates.
5. CC W=8: 20 to 317 mV, no better.
6. MN5 L=4, W=3.2 to 4.8: 4 to 176 mV. Its channel adds tens of fF to u, and the hand-over takes
   most of the drop.
7. MN8 (gate RBL) W=1 and 2: hot margins 151 to 310 mV, but ss_hot, -40 C only 54 and 80 mV, where
   RBL (0.7 V) leaves MN8 off.
8. MP5 four 6/0.15, MN5 1/1, MN8 W=2: 159 to 280 mV, start-up 13.8 ns (unsettled at ss, -40 C).
9. Narrow strings (seven or five strings of four 0.42/0.15, MN5 1.2/1): 41 to 206 and 42 to 248 mV.
   Every point but ss_hot, -40 C falls inside 85 to 250 mV. This is the first cut of B.
10. Narrow strings with MN8 replaced by an NMOS on VDD (L=3, as MN6): ss_hot, -40 C 184 mV, but
    ff_cold, 125 C 51 mV, because MN8 on RBL had set the trip current hot.
11. Both sinks, MN12 on VDD (L=3) and MN8 on RBL, MN5 2.4/2, seven strings: 129 to 252 mV, tracking
    0.937. MN12 on VDD conducts for the rest of the access phase whenever y is high after a read of
    1; gated by G10 it does not, and gave 130 to 243 mV.
12. MN12 at L=5 with seven strings: 96 to 210 mV. Eight strings with L=4 (C): 110 to 214 mV.
13. From C, MN8 at L=2 and L=8 to shorten the read: RWL to Q 1.32 and 1.57 ns at ss_hot, 125 C,
    no faster, and ff_cold, 125 C fell to 70 and -6 mV.
14. From C, MN5 1.4/1.2 and 1.6/1.5: 126 to 265 and 125 to 262 mV, RWL to Q 1.13 and 1.17 ns,
    start-up at ss_hot, -40 C 3.65 and 4.20 ns. MN5 1.8/1.5 (D): 124 to 239 mV, 1.19 ns, 2.74 ns.

### Bench changes made with the divider

- margin: the measured access cycle raises the word line of a cell storing 0, and margin_mv is
  the lower of RBL at the end of precharge and RBL at RWL 50% after the hand-over, minus the RBL
  level at which y crosses VDD/2. The ramp runs from 12.5 to 40 ns (about 0.8 V). A draw with no
  trip leaves vtrip unmeasured, so margin_mv is not printed and signoff voids the run.
- colread: two columns in one deck, the other cells storing 1 and storing 0, each with its own
  phase resistors. swing_v is the worse of the two (swing_one_v, swing_zero_v), read_errors counts
  both, t_rwl_q_ns stays on the background of 1s.
- tracking: each draw prints every sense device's threshold (BSIM4 vth at the Vpre instant).
  Vpre is fitted on them (a string's devices averaged) and share_DEVICE = b^2 var(Vth) / var(Vpre)
  is printed for each.

### Still open

- The read is slower. The macro read bench (`read --corner ss_hot,ff_cold,sf_hot --at temp=125`,
  then `--corner ff_cold,sf_hot,tt --at temp=-40`) gives t_access_ns 1.261 ns at ss_hot, 125 C,
  against 0.987 ns recorded for the first cut: the access row (2.0 ns) holds, the stretch row
  (1.2 ns) is missed there. At those six points swing_v is 0.590 to 0.812 V and read_errors 0.
  The read bench was not run at the other four points.
- Hold at 125 C (hold, every corner): output_errors 0, droop 7.7 mV at ss_hot against the 5 mV
  leakage budget (5.6 mV recorded for the first cut); not analysed.
- Power (`power --corner tt`): 0.903 mW against 0.806 mW recorded for the first cut, under the
  1.0 mW limit but past the 0.91 mW of the budget without its reserve. The divider current is
  17.4 uA at tt, 27 C, as before; the increase was not analysed. A likely part is MP3's current
  into MN12 while y is low in every access phase, since u then sits only the margin above its
  precharge level.
