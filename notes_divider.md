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
  at W=3, ss, -40 C; 0.683 against 0.844 V at fs, -40 C), so the strings still conduct cold, where
  their overdrive follows VDD - 2|Vtp|. At tt, 27 C the drop is 0.21 V, 36 to 66 mV a device
  against a Vdsat of 260 to 380 mV, so the strings work in triode and carry 14.6 of 17.4 uA.
- The cold part is MN5 at W=2.4, L=2 (gate on VDD). Its overdrive, |Vth3| + Vov3 - Vtn(u), rises
  cold, and it is off at 125 C at every corner. L=2 gives 30 mV less Vtn than L=1 in this kit.
- MN12 (L=4, W=0.42, gate on G10) sinks current from y until y trips. Like MN6 (L=3, gate on
  VDD), it is a long NMOS in triode, so the trip asks MP3 for a fixed fraction of the divider
  current at every corner. Without it, y tripped once MP3 gave a few uA, about 0.1 V of u above
  the precharge level at -40 C, which cost the margin at ss, 1.62 V, -40 C (candidate B). Gated by
  G10, it turns off once y trips, so a read of 1 draws no static current through it.
- MN8 (gate on RBL) is kept. It is strong at 125 C and sets the trip current there.

The margin is then roughly the drop times C_BL/(C_BL + C_u), because u and RBL equalise through the
top leg after the hand-over. The term is visible as v_start_v below v_pre_v (97 mV at tt, -40 C).

### Chosen design (candidate C)

| point | margin_mv | v_pre_v | v_start_v | swing_v | t_rwl_q_ns | read_errors | settle_ns | phase_margin_deg |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 213.9 | 1.077 | 0.980 | 0.679 | 0.823 | 0 | 2.40 | 98.2 |
| tt, 125 C | 132.6 | 1.247 | 1.231 | 0.691 | 0.829 | 0 | 1.86 | 86.6 |
| ss_hot, -40 C | 109.7 | 0.696 | 0.658 | 0.436 | 1.125 | 0 | 2.66 | 91.8 |
| ss_hot, 125 C | 139.6 | 1.062 | 1.032 | 0.598 | 1.299 | 0 | 2.88 | 80.4 |
| ff_cold, -40 C | 153.5 | 1.225 | 1.140 | 0.729 | 0.570 | 0 | 1.62 | 96.2 |
| ff_cold, 125 C | 131.5 | 1.451 | 1.456 | 0.784 | 0.576 | 0 | 0.79 | 92.2 |
| fs_cold, -40 C | 204.9 | 0.984 | 0.899 | 0.600 | 1.098 | 0 | 2.29 | 83.3 |
| fs_cold, 125 C | 119.8 | 1.144 | 1.143 | 0.575 | 1.009 | 0 | 1.66 | 88.0 |
| sf_hot, -40 C | 186.9 | 1.104 | 1.025 | 0.703 | 0.645 | 0 | 2.31 | 102.4 |
| sf_hot, 125 C | 156.2 | 1.359 | 1.330 | 0.793 | 0.699 | 0 | 2.08 | 86.1 |

Margin from margin, swing_v, t_rwl_q_ns and read_errors from colread, settle_ns from startup,
phase_margin_deg from loop. Tracking at tt (40 draws): correlation 0.929, mean margin 220 mV,
sigma 2.9 mV; MP3 holds 0.879 of Vpre's variance, MP5 0.037, MN5 0.005, MN6 0.005 (1 - R^2 of the
fit 0.003). `margin --corner tt` with its 40 draws: mean - 3 sigma 145.8 mV (at 125 C; 160.3 mV at
-40 C). Hold at 125 C, every corner: output_errors 0.

Costs against candidate A: the read is slower (colread RWL to Q 1.30 ns at ss_hot, 125 C against
0.95 ns), because RBL must fall further and y charges against MN12; hold droop at ss_hot, 125 C is
8.0 mV, against 5.6 mV recorded for the first cut. The divider holds 32 devices in MP5, all of one size and orientation.

### Candidates compared at the column

| candidate | margin_mv at the ten points | startup ss_hot -40 C | colread swing, errors | tracking | loop PM |
|---|---|---|---|---|---|
| A: MP5 four 3/0.15 in series, MN5 1/1 | 284 109 / 128 111 / 162 97 / 319 86 / 237 126 | 13.3 ns | 0.824 V max, 0 | 0.843 | 77.8 to 129.9 deg |
| B: MP5 eight strings of four 0.42/0.15, MN5 2.4/2 | 125 83 / 11 90 / 74 82 / 91 68 / 103 105 | 2.66 ns | 0.619 V max, 2 errors at ss_hot -40 C | 0.874 | 80.3 to 102.4 deg |
| C: B plus MN12 (0.42/4, gate G10) | 214 133 / 110 140 / 154 132 / 205 120 / 187 156 | 2.66 ns | 0.793 V max, 0 | 0.929 | 80.4 to 102.4 deg |

A misses the margin at fs_cold, 125 C (86 mV, under the 100 mV aim) and exceeds 300 mV at fs_cold,
-40 C. Its start-up at ss_hot, -40 C takes 13.3 ns: MP5 is off there (Vsg 0.92 V against 0.96 V of
threshold) and MN5 saturates, so u no longer depends on RBL and RBL creeps up for 13 ns. The
margin bench then sees an unsettled level (0.862 V after 5 ns against 1.000 V at 40 ns). B settles,
but at ss_hot, -40 C the trip sits 0.1 V above u's precharge level, so it reads a stored 0 as 1.
C is kept.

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

- The colread access at ss_hot, 125 C is 0.35 ns longer than candidate A's. The macro read bench
  and the stretch access row (1.2 ns) were not rerun on every corner with this sense.
- Hold droop at ss_hot, 125 C is 8.0 mV against the 5 mV budget (hold bench; no output error).
- The power bench was not rerun.
