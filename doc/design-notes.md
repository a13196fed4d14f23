# nailrf design notes

Each design failure met: what was seen, its cause, the fix, and the run that shows it. Runs are
`signoff sim signoff/nailrf.toml BENCH --corner C` on the schematic (with wire-load estimates)
unless said otherwise. A limit still missed carries its recorded attempts.

## Choices that shape the column

These choices differ from a plain reading of the reference circuit (Heselhaus and Noll, Sections 2
and 3, Fig. 2); each has its measured reason in the sections below.

- The bitcell's read stack is swapped: MN1 (gate Q) sits on RBL and MN2 (gate RWL) on RVG, so that
  stored 1s load RBL instead of RVG. The storage nodes are ports, so that benches reach them on the
  schematic and on the extracted column alike.
- The divider's top leg is four stages of eight 0.42/0.15 PMOS in one n-well on RBL (hot) beside
  MN5 (cold). Its current is about 13 uA a column at tt, not 5 uA.
- The divider's bottom leg is two 0.42/2 in series on VDD behind a short PRE-gated switch MN13.
  The trip sink MN12, the same two devices gated by y's inverter, makes the trip ask MP3 for about
  the divider current.
- y has no capacitor of its own. MN7 holds y while SE_B falls, so n1's charge lifts y by 0.30 V
  (0.48 V with SE_B 100 ps early) at ff_cold, 125 C, and a lighter y releases RVG before the swing
  passes 0.9 V.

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
cold, which stretches the margin across temperature. The second step replaced this top leg (below).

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

## Precharge divider and trip point (second step, schematic)

The sizes chosen here were changed again on the extracted column (MN5 1.45/1, MP4 W=3, MN12 as
two L=2 in series, the strings' inner nodes shared in each stage); see the next section.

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
  VDD), it is a long NMOS in triode, which was meant to make the trip ask MP3 for a fixed fraction
  of the divider current at every corner. It does not: MN13 cascodes MN6 while MN12's drain is y,
  and the margin bench now shows a trip current of 8.0 to 16.3 uA against a divider current of
  6.0 to 16.7 uA, with MN8 carrying half or more of it hot ("Repairs after the review of the power landing" below). Without it, y tripped once MP3 gave a few uA, about 0.1 V of u above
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
  level at which y crosses VDD/2. The ramp then ran from 12.5 to 40 ns (62 ns since the column was drawn, below). A draw with no
  trip leaves vtrip unmeasured, so margin_mv is not printed and signoff voids the run.
- colread: two columns in one deck, the other cells storing 1 and storing 0, each with its own
  phase resistors. swing_v is the worse of the two (swing_one_v, swing_zero_v), read_errors counts
  both, t_rwl_q_ns stays on the background of 1s.
- tracking: each draw prints every sense device's threshold (BSIM4 vth at the Vpre instant).
  Vpre is fitted on them (a string's devices averaged) and share_DEVICE = b^2 var(Vth) / var(Vpre)
  is printed for each.

### Left open at the end of the second step

These were taken up later (power in "Power on the drawn column", the read in "Read access toward
1.2 ns").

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
  precharge level. (Power on the drawn column is taken up in "Power on the drawn column".)

## The divider on the extracted column

Runs are `signoff sim signoff/nailrf.toml BENCH --corner C --samples 0` with the column drawn
(`make layout`) and extracted, as signoff simulates it in the macro configuration, at both
temperature ends of the five corners.

**The schematic's divider missed the margin once drawn.** Seen: the first candidate (four 3/0.15
in series, MN5 1/1) gave 54 mV at fs_cold, 125 C, 77 mV at ff_cold, 125 C and 78 mV at ss_hot,
-40 C on the extracted column, against 86 mV or more on the schematic, and the coupling bench read
a stored 0 as 1 at ff_cold, 125 C (y crept to 0.70 V, MN9 pulled X down over 4 ns). Cause: the
drawn column carries 41 fF of wire on RBL (8 fF estimated) and 13 fF on u, 1.1 fF of it to SE_B,
so u and RBL equalise over a larger u and SE_B's fall pulls u down at the hand-over; the margin
is roughly the precharge drop times C_BL/(C_BL + C_u). Fix: the second candidate's trip sink MN12
(the y creep is gone with it), then the divider sized on the extracted column (below). Run:
margin, colread, startup, hold and coupling at the ten points.

**Start-up 5.2 to 5.4 ns at ss_hot and sf_hot once drawn (limit 5.0).** Seen with the second
candidate as sized on the schematic (MN5 2.4/2, MP4 2): 5.21 ns at ss_hot, -40 C, 5.41 ns at
ss_hot, 125 C (RBL overshoots by 50 mV while u lags), 5.08 ns at sf_hot, -40 C. Cause: MN5's
4.8 um2 of gate sits on u and the drawn column doubles C_BL. Attempts, startup worst and margin
range: (1) MN6 L=2.5: 5.36 ns; (2) MP4 W=3: 5.27 ns; (3) MP4 3 and CC W=6: 5.62 ns, worse, as CC's
channel adds to u; (4) MP4 3, MN5 1.2/1: 10.0 ns at ss_hot, -40 C (the strings are off there and a
weak MN5 saturates); (5) MP4 3, MN5 1.8/1: margin 79 mV at ss_hot, -40 C; (6) MP4 3, MN5 1.8/1.5:
5.61 ns; (7) MP4 3, MN5 1.5/1: 4.94 ns worst (tt, -40 C), margin 99 to 255 mV; (8) as (7) with MP3
W=4: 4.83 ns, margin 96 to 268 mV, but MP3 is the device that tracking wants to dominate, so W=3
was kept. Kept: (7). The balance of MN5 against the strings stays steep cold.

**No trip in the margin bench at tt, -40 C.** Seen: vtrip not found, so the run gave no figure.
Cause: the 1.2 uA ramp, 27 ns long, moves RBL and u together (about 100 fF once drawn) by only
0.33 V. Fix: the same 1.2 uA ramp run for 62 ns. A 2 uA ramp found the trip as well but read
every margin 10 to 15 mV higher (y lags a faster ramp), so the slow ramp was kept.

**The MP5 strings and the trip sink did not fit the 5 um column.** Seen: the drawing script
warned that the rows of four 0.42 um fingers end at 5.33 um and that MN12's L=4 row ends at
8.2 um. Fix: three rows a stage (3, 3 and 2 fingers), the strings' inner nodes shared in each
stage (the schematic follows the drawing), and MN12 as two L=2 devices in series. The sense is
now 88 um tall, the column 139 um.

**Power 1.18 mW at tt once the column is drawn (limit 1.0 mW).** Seen: `power --corner tt`
gives 1.178 mW on the extracted column, 0.850 mW with the schematic column (no wire loads) and
0.903 mW on the second step's schematic with its wire-load estimates (0.806 mW on the first cut).
A copy of the macro with one zero-volt source in each block's supply (scratch, not committed)
splits the average current at tt, extracted against the schematic column: columns 255 against
191 uA, ctrl 197 against 149 uA (the phase lines into the drawn senses), dout 104 against 52 uA,
registers 47, wdrv 31 against 17, decoders 13, wordline drivers 8 against 3.5 uA. Cause, as far
as analysed: the drawn sense is 88 um tall, so RBL carries 77 fF of wiring, u 26 fF and each
string node 15 fF, and all of it swings about 0.65 V on every read of 1 (a column bench at tt,
colread's read of 1 after 0, draws 53 uA from the columns' supply extracted against 35 uA on the
schematic); on top, the divider draws about 20 uA a column through every precharge phase. Why
dout's current doubles in the macro was not found: colread's two douts draw 13.2 against 10.8 uA.
Attempts (power at tt, extracted): (1) MN12 as two L=3, less trip-sink current: 1.193 mW; (2) MN6
L=3.5, less divider current: 1.163 mW; (3) both: 1.177 mW; (4) MN7 W=1 and W=2, to end a
suspected crowbar of the X precharge against MN9 at CLK fall sooner: 1.166 and 1.174 mW. None is
kept. The row stands in signoff/pending. Next: a hand placement of the sense with the strings in
fewer wells beside MP3 (less wiring on RBL and u), and SE_B enabled in read cycles only.

## Power on the drawn column (fourth step)

The drawn column of the third step met every row but power (1.180 mW at tt against 1.0 mW). Its
parts, from charges per event on the extracted column: the divider through every precharge phase
(126 uA), MP3 into MN8 and MN12 in access phases that do not trip, writes too (37 uA), RBL, u and
the string nodes recharged after a read of 1 (83 fC more than the schematic), y's full swing, the
phase lines into 16 senses (PRE 151 fF, PRE_B 200, SE_B 160 and PREX_B 31 fF against the 48, 32, 48
and 32 fF that ctrl was sized for), and about 43 uA of crowbar in dout at CLK fall. This step took
each part in turn. Runs are `signoff sim signoff/nailrf.toml BENCH --corner C --samples 0` on the
extracted column unless said otherwise.

**The margin was read before the hand-over settled.** Seen: after RWL rises, u and RBL keep
equalising for about 10 ns, so RBL at RWL 50% was not the level a read sees. Fix: the margin bench
takes the lowest RBL from the end of precharge to 20 ns after RWL rises, and its ramp starts after
that window (the locked row's definition). On the third step's column this reads 80.9 mV at sf,
1.62 V, -40 C (82.7 mV the old way) and 90.9 mV at fs_cold, 125 C (98.5 mV). Run: margin at
sf_hot and fs_cold.

**MN6 switched 1.26 um2 of gate beside u.** Seen: the hand-over step moved -112 to +49 mV over
temperature, as CP_u (in its well on PRE_B) passes through accumulation, depletion and inversion on
the edge and cannot return MN6's charge at every corner. Fix: MN6 is gated by VDD and a short
switch MN13 (1/0.15, gate PRE) sits between it and u. CP_u is gone and PRE loses MN6's gate. The
switch's width trims the margin through its charge. On the third step's drawing (extracted, the
switch added to its table) with the settled definition: 84.8 mV at sf, 1.62 V, -40 C, 97.9 mV at
fs_cold, 125 C, and start-up 4.69 ns at ss_hot, -40 C (limit 5.0). The hand-over step (v_pre_v -
v_settled_v) is 72 mV at tt, -40 C and 22 mV at tt, 125 C; 24 mV at sf, 1.62 V, -40 C and 16 mV at
fs_cold, 125 C. Run: a scratch copy of the margin bench with the settled definition, before it was
committed.

**The drawn sense was 88 um of single-file rows.** Seen: RBL carried 74.5 fF of wiring (18 fF of
it the strings' n-wells on RBL), u 23 fF and each string node 15 fF, all swinging on every read of
1. Fix: the strings are one hand-drawn block of eight rows of four 0.42/0.15 fingers (stages d c b
a a b c d) in a single n-well on RBL, placed at the top of the sense, so RBL lands on it straight
from the array and u leaves from its middle gap, about 3 um from RBL's riser. MP3 has a dummy on
each side. MN12 (two 0.42/2 in series) and MN6 are turned a quarter and stand side by side on one
VSS bar with the same orientation. They are not biased alike, so the placement matches
geometry only. The output stage sits
under the pin channel so that RVG's riser is short. PRE, PRE_B and SE_B run from edge to edge.
Extraction (`signoff extract signoff/column.toml column`, wiring only), before and after: RBL 74.5
and 37.0 fF, u 23.0 and 15.4 fF, RVG 13.2 and 15.1 fF, y 9.4 and 11.7 fF, n1 4.4 and 5.6 fF, the
string nodes 14 to 16 and 3 to 4 fF. The array alone accounts for 15.9 fF of RBL and 11.2 fF of
RVG, so the 25 fF aim for RBL would leave the sense 9 fF, which this drawing does not reach. The
sense is 50.0 um tall as kept (48.0 um with MN6 a single 0.42/3), against the 45 um aim. Run: colread at
ss_hot reads in 1.64 ns from RWL to Q (1.78 ns on the 88 um sense), with no read error.

**Drawing slips met on the way.** The first string block shorted u to P5A: the middle gap joins two
rows of one stage, so both the odd and the even contacts were strapped across it (LVS gave u five
pfet terminals). Odd and even contacts are now strapped in alternate gaps, and the script stops
when two rows differ at a strapped contact. Two stubs of one track from neighbouring rows landed
0.3 to 0.4 um apart and broke via2 and met2 spacing; such pairs now share one wide via2. In the
matched block the VSS bar came 0.14 um from MN12's gate-contact met1 (met1.2), and once moved it
stopped short of the generator's source contact (LVS: VSS lacks two nfet terminals); it now runs up
to the contact centre. A row order with the divider at the foot was tried and dropped: RBL rose to
38.3 fF and VDD's track ran past the edge rule. Runs: `signoff run signoff/column.toml` (DRC in
both decks, LVS, extraction, column read).

**The divider's current, once the sense was compact.** The divider drew 17.6 uA a column through
every precharge phase, the largest single part of the power. With C_BL and C_u smaller it can be
weaker for the same start-up. Attempts, on the compact column's extraction with the devices
edited in its netlist (scratch runs, settled margin at sf, 1.62 V, -40 C / fs_cold, 125 C /
ss_hot, -40 C, start-up at ss_hot, -40 C, divider current at ss_hot, -40 C):

| bottom leg MN6 | top leg | margin mV | start-up ns | I_div uA |
|---|---|---|---|---|
| 0.42/3 (as landed) | strings of 8, MN5 1.45/1 | 83.0 / 98.2 / 112.9 | 3.11 | 12.4 |
| 0.42/4 | strings of 6, MN5 1.1/1 | 123.6 / 124.5 / 170.2 | 10.26 | |
| 0.42/4 | strings of 6, MN5 1.45/1 | 94.3 / 124.1 / 117.9 | 3.00 | 9.57 |
| 0.42/4 | strings of 8, MN5 1.45/1 | 94.4 / 112.0 / 117.7 | 3.10 | 9.57 |
| 0.42/4 | strings of 6, MN5 1.3/1 | 104.4 / 124.3 / 134.5 | 3.64 | 9.58 |
| 0.42/5 | strings of 8, MN5 1.45/1 | 102.9 / 122.9 / 122.1 | 3.16 | 7.85 |
| 0.42/6 | strings of 8, MN5 1.45/1 | 109.9 / 131.5 / 125.9 | 3.26 | 6.67 |

A weaker bottom leg raises the margin: u settles nearer VDD - |Vth3| when MP3 has less current to
give, while the trip, set against MN12, stays where it was. A weaker cold leg (MN5 1.1/1) leaves u
to rise slowly through it at ss, -40 C, and start-up fails. MN6 at L=6 was drawn first: margin 120
to 215 mV at the ten points, start-up 4.28 ns worst, power 0.824 mW at tt. It failed the swing
(below) and, with MP3 at W=4, start-up (5.03 ns at ss_hot, 125 C, where RBL overshoots and only
the divider pulls it back). Kept: MN6 as two 0.42/2 in series, the same devices as MN12, drawn
beside it. Divider current at tt: 16.6, 12.8 and 9.5 uA at -40, 27 and 125 C (13 to 22 uA before).

**The compact column swung past 0.9 V at ff_cold and sf_hot, 125 C.** Seen: colread's swing was
0.883 V at ff_cold, 125 C with the first compact drawing and 0.945 V with MN6 at L=6 (0.719 V on
the 88 um sense). Cause: with C_BL halved, RBL falls about twice as fast while y takes as long to
rise, so RBL is lower when MN10 lets RVG go (V_rel 0.654 V against a trip of 1.283 V). Attempts,
colread at ff_cold and sf_hot, 125 C, each from MN6 at L=6: (1) CY_y removed: 0.914 and 0.907 V;
(2) y's inverter N 2 instead of 1: 0.906 and 0.903 V; (3) both: 0.876 and 0.876 V; (4) both and CC
W=6: 0.875 and 0.876 V; (5) both and MP3 W=4: 0.836 and 0.848 V; (6) both and MN6 L=4: 0.842 and
0.852 V. Kept: CY_y removed, N 2, MP3 W=4 and MN6 L=4 (two L=2): 0.800 and 0.821 V. CY_y had been
placed for C_y at least 3 C_n1; the handover bench shows MN7 still holding y while SE_B falls and
MP7 opens, so n1's charge lifts y by 0.24 V at most (ff_cold, 125 C) and no read of 0 fails.

**ctrl on the drawn column's loads: SE_B rose after PREX_B fell, and gated lines still switched.**
Seen: with each phase line loaded by 16 times the charge that the extracted column, dout and wdrv
take on its edges (`benches/phases_load.sp` at tt: PRE 26 fF, PRE_B 64 fF, SE_B 102 fF, PREX_B
18 fF, LAT 41 fF, WDEN 44 fF, PREW_B 36 fF), the first cut's ctrl brought SE_B to 90% 520 ps after
PREX_B's 50% fall at tt (559 ps 10-90% rise), so dout's X precharge fought MN9 on every read of 1.
Six line-cycles also switched in cycles that did not use them: SE_B and PREX_B in write-only and
idle cycles, PREW_B in read-only and idle cycles. Cause: SE_B's rise went through a series PMOS
pair sized for 61 fF and started from TOFF, one fast stage before the TOFFB edge that dropped PRE_B
and PREX_B; REQ and WEQ gated only one of each line's two terms. The phases bench missed both
faults because it loaded the lines with the first cut's estimates. Fix: REQ (WEQ) gates a single
term per line that holds both of its edges (SE_B = NAND(REQ, TSE or TOFF), PREX_B = REQ and (TPX or
TOFF2), PREW_B = WEQ and (TSE or TOFF)); PREW_B now rises from that term instead of C0B, so the old
WEQ cannot glitch it at CLK rise. SE_B rises through one 8 um PMOS, and PRE_B and PREX_B fall from
a later tap (TOFF2B, D16). The phases bench is a command bench that loads each line from the
extraction's charge at the corner. Run: phases at ff_cold, tt and ss_hot: SE_B at 90% leads PRE_B
by 67, 123 and 222 ps and PREX_B by 122, 193 and 316 ps; stray switching 0; CLK rise to far-end
RWL 1.492 ns at ss_hot.

**Benches as the specification reads them.** The tracking bench's `correlation` is Vpre against
VDD - |Vth| of MP3 over the 40 draws (0.960 at tt on the third step's column), and Pearson with
the trip level stays as `correlation_trip` (0.920). This ngspice reports a PMOS's BSIM4 vth as
positive (0.70 to 0.76 V for MP3), so the bench takes its magnitude and requires one sign over the
draws. The power bench simulates `nailrf_split`, typed out by `cells/gen_nailrf.py` beside
`nailrf` from the same function, whose seven block groups each take their supply through an
ammeter, and prints each group's power and their sum beside the total. On the third step's column
at tt: columns 0.460 mW, ctrl 0.355, dout 0.187, registers 0.084, write drivers 0.055, decoders
0.024, wordline drivers 0.014, 1.179 mW in all.

**Power, part by part, and the attempts of this step.** Runs are `power --corner tt` on the
extracted column, with the block split that the bench prints:

| attempt | mW | columns | ctrl | dout | registers | wdrv | decoders | wldrv |
|---|---|---|---|---|---|---|---|---|
| third step as landed | 1.179 | 0.460 | 0.355 | 0.187 | 0.084 | 0.055 | 0.024 | 0.014 |
| gated ctrl, compact sense, switch, MN6 L=6 | 0.824 | 0.350 | 0.226 | 0.068 | 0.086 | 0.056 | 0.024 | 0.014 |
| as kept: MN6 two 0.42/2, MP3 W=4, no CY_y | 0.852 | 0.379 | 0.226 | 0.067 | 0.086 | 0.056 | 0.024 | 0.014 |

dout's share fell by 0.12 mW once SE_B rises before PREX_B falls, ctrl's by 0.13 mW with the
lighter PRE and PRE_B and the gated lines, and the columns' by 0.08 to 0.11 mW with the compact
sense and the weaker divider. The row is met; the 0.85 mW aim is met to within 2 uW.

Other rows rerun on the kept design before CI (`signoff sim ... --samples 0` at every corner and
both temperature ends unless named): margin 119.8 to 225.7 mV (worst fs_cold, 125 C), 110.7 mV at
sf, 1.62 V, -40 C; start-up 4.17 ns worst (ss_hot, 125 C); phases all met at the five corners
(smallest CLK-rise step 159.6 ps, SE_B 81.7 ps ahead of PRE_B at ff_cold, CLK rise to far-end RWL
1.492 ns at ss_hot); the macro read at ff_cold and ss_hot, -40 and 125 C: access 1.625 ns worst
(ss_hot, 125 C; 1.831 ns as landed), swing 0.827 V worst (ff_cold, -40 C); loop phase margin
71.4 deg worst (fs_cold, -40 C) with the drawn column's wire loads in `cells/column_wires.sp`; hold 0 errors; write coupling 11.4 mV worst;
tracking 0.971 at tt with the same wire loads.

**Still open after this step.** The sense is 50.0 um tall against the 45 um aim, and RBL carries
37.0 fF of wiring against the 25 fF aim (15.9 fF of it is the array's own track). MN12 and MN6 are
now the same devices drawn side by side, but no bench sees their placement, and they are not
biased alike. The schematic benches
(tracking and loop) carry the drawn column's port wiring in `cells/column_wires.sp`, but not the
sense's inner nodes (u, y and n1), which are not ports. The 200 MHz precharge phase starts about
0.15 to 0.3 ns later than before (pattern200 is the stretch row that judges it). CLK rise to the
read wordline in the macro's read bench is 1.541 ns at ss_hot, -40 C and 1.530 ns at 125 C (1.446
and 1.487 ns before the chain was retuned), over the 1.5 ns budget; the access row is measured
from the wordline and no locked row reads this figure. The phases bench still loads each wordline
with the first cut's estimate (37 fF read, 45 fF write, in four RC sections), not with the
extracted column's charge; the model bench measures 1.8 fF a column on RWL (29 fF for 16).

## Read access toward 1.2 ns

The worst read access was 1.625 ns (macro `read`, ss_hot, 125 C, extracted column) against the
2.0 ns row and the 1.2 ns stretch row. A copy of the colread deck at ss_hot, 125 C, with probes on
y, X and Q, split the 1.351 ns it reads after the first step below into RWL to y 1.142 ns, y to X
94 ps and X to Q 115 ps. Almost all of the access is y's rise, in which MP3 charges y (about 11 fF
of wire and 5 um of gate) and n1 against the sinks MN8 and MN12. This step shortened dout first,
then the sense. Figures are `t_rwl_q_ns` of `signoff sim signoff/nailrf.toml colread --corner
ss_hot` (125 C) on the extracted column unless a row says otherwise. Rows marked "copy" come from
that deck's copy on the extracted netlist with one device resized or one coupling removed, which
leaves the wiring as drawn.

**dout took four stages from X to Q.** Seen: X to Q about 0.36 ns at ss_hot (static inverter,
transmission gate, storage inverter, Q driver); colread 1.575 ns. Fix: one clocked inverter from X
to Q, open while LAT is high, and a minimum inverter and tristate on Q that keep it while LAT is
low. The X precharge, X's L=1 keeper and its static inverter (now minimum, it drives only the
keeper) stay. The storage node set by `.ic` in the benches is now `qb` (Q's keeper inverter, the
complement of Q), and `benches/column_read.sp` loads X with the new driver's data devices. The
holdlong deck still probes XB, the static inverter of X, so it reads the time until X falls
through that inverter's trip; the Q driver, skewed toward its pull-up, switches at a higher X. XB
stayed under 5 uV through the 2 us run at ss_hot and sf_hot. Runs:

| attempt | colread | note |
|---|---|---|
| four-stage latch | 1.575 ns | |
| clocked inverter, PMOS clock 3 and data 1.5, NMOS 0.42 and 0.84 | 1.351 ns | kept |
| same, PMOS 4 and 2 | 1.337 ns | 0.5 um more gate on X for 14 ps, not kept |
| pull-up from X alone, no clock device | 1.330 ns | Q would follow a late X fall while LAT is low, not kept |

With the kept dout the macro read at ss_hot gave 1.392 ns at 125 C and 1.118 ns at -40 C, swing
0.632 V, no read errors (`signoff sim -j 1 signoff/nailrf.toml read --corner ss_hot`); hold 0
errors and holdlong 1999 ns at ss_hot and sf_hot, 125 C. On a read of 1 after 1, a held 1 still
falls as LAT opens on the precharged X and returns when X falls, as expected of a single-ended domino
read behind a transparent latch. Q now stays under VDD/2 for 1.28 ns against 1.41 ns with the
four-stage latch (the colread copy, ss_hot, 125 C, old sense).

**The sense spends 1.14 ns of the access in y's rise.** Each lever was tried, first in the copy:

| change (copy unless drawn) | colread | swing | note |
|---|---|---|---|
| none (kept dout) | 1.351 ns | 0.641 V | |
| y to g10 wiring (3.4 fF) removed | 1.279 ns | 0.608 V | moving it to VDD gains nothing (drawn row below) |
| MN12 gates off | 1.208 ns | 0.593 V | MN12 sets the cold trip, not a candidate |
| MN8 gate off | 1.271 ns | 0.631 V | MN8 sets the hot trip, not a candidate |
| MN11 W 2 to 1 | 1.319 ns | 0.665 V | |
| MP7 W 2 to 4 | 1.337 ns | 0.635 V | |
| MP7 W 4 and MN11 W 1 | 1.309 ns | 0.662 V | |
| MN9 W 2 to 1 | 1.426 ns | 0.634 V | X falls late |
| MP11 L 0.15 to 0.5 | 1.366 ns | 0.651 V | g10 falls earlier in y's rise, not kept |
| CC W 4 to 6 | 1.332 ns | 0.639 V | |
| MP3 W 4 to 6 | 1.290 ns | 0.620 V | |
| MP3 W 4 to 8 | 1.258 ns | 0.610 V | |
| drawn: y's riser beside VDD, g10 beside RBL | 1.356 ns | 0.685 V | y's wire stays 11.9 fF; g10's fall kicks RBL, not kept |
| drawn: MP3 W=8 (dummies too) | 1.287 ns | 0.617 V | margin 105.2 mV at fs_cold, 125 C |
| drawn: MP3 W=8, MP7 W=4, MN11 W=1 | 1.251 ns | 0.638 V | start-up 7.43 ns at ss_hot, -40 C (5.21 ns at 125 C), not kept |
| drawn: MP3 W=4, MP7 W=4, MN11 W=1 | | | start-up 4.25 ns at ss_hot, 125 C |
| drawn: MP3 W=6, MP7 W=4, MN11 W=1 | 1.273 ns | 0.646 V | kept |

Kept: MP3 W=6 (its dummies W=6, the column 3 um taller), MP7 W=4, MN11 W=1. Why start-up at
ss_hot, -40 C went from 2.9 ns at W=6 to 7.4 ns at W=8 was not analysed. The sinks MN8 and MN12
cost 80 and 143 ps but set the trip hot and cold, so they stay as they were.

**The kept design, rerun.** Each on the extracted column (`--samples 0`, both temperature ends
unless named):

| bench, corner | figure |
|---|---|
| read (macro), ss_hot | access 1.307 ns at 125 C, 1.088 ns at -40 C; swing 0.630 V; 0 read errors |
| read (macro), ff_cold | access 0.534 ns at -40 C, 0.531 ns at 125 C; swing 0.811 V at -40 C (0.827 V before); 0 read errors |
| colread, ss_hot, 125 C | 1.273 ns, swing 0.646 V, 0 errors |
| colread, sf_hot, 125 C | 0.640 ns, swing 0.812 V (0.820 V with the old sense, copy), 0 errors |
| colread, ff_cold, 125 C | 0.507 ns, swing 0.782 V, 0 errors |
| hold and holdlong, ss_hot and sf_hot, 125 C | 0 errors; 1999 ns |
| margin, all five corners | 97.6 mV worst (fs_cold, 125 C; 119.8 mV before) |
| margin at sf, 1.62 V, -40 C | 100.9 mV (110.7 mV before) |
| startup, all five corners | 4.75 ns worst (ss_hot, 125 C; 4.17 ns before) |
| loop (schematic column), all five corners | 66.1 deg worst (fs_cold, -40 C; 71.4 deg before) |
| tracking (schematic column), tt | 0.959 (0.971 before) |
| `signoff run signoff/column.toml` | DRC, LVS, extraction and column_read pass |
| power (macro), tt | 0.866 mW (0.852 mW before; columns 0.386, ctrl 0.234, dout 0.067 mW); Q holds, 0 errors |
| planted faults, margin on a patched copy | MN5 short: 63.5 mV at sf, 1.62 V, -40 C; MN12 gates off: 73.7 mV at fs_cold, 125 C, 84.9 mV at ss_hot, -40 C |

The CI run at cc0a0b1 gives the same figures for every row of this table that it runs (the macro
read, margin, start-up, loop, tracking, power and the two faults).

**Brought up to the kept design afterwards.** The model's parameters were refreshed at every
corner from the new sense and dout (see "Real-number model", Results): model access 0.803 ns at tt
against 0.821 ns extracted, worst error 3.52 % (ff_cold). `cells/column_wires.sp` now carries the
extraction of the column with MP3 W=6 (RBL 37.5 fF, RVG 15.1 fF; was 37.0 and 15.1 fF), so the
loop and tracking rows in the CI run (cc0a0b1) are on it: loop 66.1 deg worst (fs_cold, -40 C)
and tracking 0.959, the same to the shown digits as on the earlier loads. `make macro-timing` was
rerun on the kept design (see "Macro timing"): CLK to Q 0.715 to 2.837 ns.

**Still open.** The MN12 fault is caught by 6 mV only (73.7 mV at fs_cold, 125 C against the 80 mV
row); at MP3 W=4 it took the margin to -28 mV at ss_hot, -40 C. Why a wider MP3 shrinks the
fault's shift of V_TRIP was not analysed. The 1.2 ns stretch row is missed at ss_hot, 125 C
(1.307 ns, `make macro-timing` read run at 3d46ec7). The rest of y's rise is MP3's current against
the sinks into y and n1, so a further step needs a lighter y (its riser runs the full height of
the sense) or a sense that does not pass y's current through MP7's threshold drop. Start-up at
ss_hot, 125 C (4.75 ns) is 0.25 ns inside its 5.0 ns row, which bounds any wider MP3.

The CI run at cc0a0b1 found the phase rows at ff_cold closer to their limits than the run at
8ba55e9: SE_B high ahead of PRE_B falling 58.0 ps (81.7 ps before, limit 50) and the smallest
phase step 152.1 ps, SE_B fall to PREX_B rise (159.6 ps before, limit 150). Both involve SE_B's
edges, and SE_B now drives MP7 at W=4 instead of 2 in each of the 16 columns. That cause was not
checked by a run, and ctrl was not resized for it.

## Crossings

Each block's shortest bench ran once, outside CI, at the crossings of the supply and temperature
ranges: `signoff sim signoff/nailrf.toml BENCH --corner C --at vdd=V --at temp=T --samples 0`.
The column benches ran on the extracted column with MN5 at 1.5/1 (the sf row below with 1.45/1,
after the mend); phases and write on the schematic. Phase steps are the smallest of the six.

| crossing | margin | startup | colread swing, RWL to Q, errors | hold | coupling | phases: smallest step, stray WL | write time, errors |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 105.3 mV | 4.48 ns | 0.455 V, 1.43 ns, 0 | 0 | 6.2 mV | 309 ps, 0 | 0.238 ns, 0 |
| ff, 1.62 V, 125 C | 105.5 mV | 1.51 ns | 0.612 V, 1.06 ns, 0 | 0 | 6.2 mV | 232 ps, 0 | 0.199 ns, 0 |
| ss, 1.98 V, -40 C | 224.6 mV | 3.61 ns | 0.719 V, 1.08 ns, 0 | 0 | 7.2 mV | 214 ps, 0 | 0.159 ns, 0 |
| fs, 1.98 V, 125 C | 125.7 mV | 1.45 ns | 0.651 V, 0.99 ns, 0 | 0 | 7.6 mV | 203 ps, 0 | 0.200 ns, 0 |
| sf, 1.62 V, -40 C | 82.8 mV | 2.86 ns | 0.439 V, 1.07 ns, 0 | 0 | 7.3 mV | 255 ps, 0 | 0.195 ns, 0 |
| ff_cold, wire loads 30% high | | | | | | 152 ps, 0 | 0.123 ns, 0 |

**Margin 79.2 mV at sf, 1.62 V, -40 C (limit 80).** Seen at the crossing with MN5 at 1.5/1. Cause:
fast NMOS cold makes MN5 strong against slow PMOS strings that are nearly off, so the drop is
small. Attempts: MN6 L=2.5, 77.0 mV; MN5 1.4/1, 86.7 mV but start-up 5.14 ns at ss_hot, -40 C; MN5
1.4/1 and MP4 W=4, 89.5 mV and 5.17 ns; MN5 1.45/1, 82.8 mV and 4.76 ns. Kept: 1.45/1, and the
case is a row of the project's own (margin_sf_low_supply_cold). Run: margin and startup at the
crossing and at the ten points.

The hand-over cases of the review ran with the handover bench (a read of 1, then a read of 0 with
SE_B starting to fall `skew` after PRE_B starts to rise, 200 ps in the ctrl's order): at sf_hot
and at ff_cold, 125 C over skews of -100 to +300 ps, y peaked at 0.34 V and 0.51 V at -100 ps
(0.25 V and 0.32 V at 200 ps) and X fell by 21 mV at most, no read error; after a read of 1, y, X
and RVG at the next CLK rise were 0 V, VDD and 0 V at fs_cold and ss_hot, -40 C, and the read of 0
returned 0. Runs: `handover --corner sf_hot --at skew=-100p,0,100p,200p,300p`, the same at
`ff_cold --at temp=125`, and `handover --corner fs_cold,ss_hot --at temp=-40`.

The pattern at ff_cold ran once with every WBL and WBLB saved (a scratch copy of the pattern deck
that also measures, in each write cycle, the lowest level of the line the write driver leaves
high; `signoff sim` at ff_cold on the extracted column): 0 of 768 bits wrong, 512 undriven lines
measured, the lowest at 1.42 V of 1.98 V. That dip was not analysed further; it is consistent
with the written cell pulling its 0 side's line down until it flips, and no line stayed low.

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

**The coupling bench read 50 mV of coupling at ss_hot, -40 C that was not coupling.** Seen: the
lowest RBL fell 30 mV and then 20 mV from one cycle to the next with or without a write. Cause:
the first version compared each cycle's lowest RBL with the reference cycle's, and the precharge
level still drifts from cycle to cycle there. Fix: each cycle's own fall, from RBL at the end of
precharge to its lowest in the access phase, against the reference cycle's fall (4 to 14 mV of
which at the ten points is the written cell's MN1 turning on). Taking the fall from RWL 50%
instead missed a write line that falls before RWL does. Runs: coupling at every corner;
tests/test_coupling_measure.py.

**The write bench gave no figure at all for a write driver that cannot write.** Seen: with the
planted wdrv fault, t_write_ns's measures found nothing and signoff voided the run, so
write_errors was never judged. Fix: the write times start at 1 s and are listed as may_fail,
t_write_ns is printed only when all three writes complete, and write_errors also counts cell 5
at the end of each write's access phase. Run: write at tt, with and without the fault (3 errors).

**A write that landed after its access phase was timed.** Seen: the write times had no end bound,
so a cell that flipped after its phase's sample (a stand-in flipping at 12 ns for the write of
5 to 10 ns) gave t_write_ns = 6.35 ns beside write_errors = 1. Fix: WWL's rise and the cell's
crossing are each looked for from the CLK rise to the sample at 10, 20 and 30 ns (the crossing's
measures keep the names tw1 to tw3 of may_fail). Runs: tests/test_write_measure.py; write at tt
gives t_write_ns = 0.176 ns, write_errors = 0, wbl_recover_ns = 0.254 ns, as before the change
(`signoff sim signoff/nailrf.toml write --corner tt`, schematic).

**A first layout fault was floating metal.** Seen: a WBL strap drawn beside RBL and joined by a
0.2 um via2 passed LVS but moved coupling by 1 mV. Cause: Magic's via2 needs 0.28 um; the strap was
not on WBL at all, and the extraction tied it to ground through 1e15 ohm. Fix: 0.28 um vias with
their pads; the strap then couples 120 to 164 mV. Run: coupling on a patched copy.

## Self-test (rtl/nailrf_bist.sv)

### The self-test

`rtl/nailrf_bist.sv` (module `nailrf_bist`) sits between your logic and the macro. While TEST_EN
is low, your port (RE_I, RA_I, WE_I, WA_I, D_I) reaches the macro's inputs through a multiplexer
with no register, so the macro's timing is unchanged. When TEST_EN is raised, the self-test takes
the macro's inputs, runs a March C- test over the 16 words and reports DONE, FAIL and the address
and bit of the first failing read.

| port | direction | meaning |
|---|---|---|
| CLK | in | the macro's clock |
| RST_N | in | reset, active low; asserted asynchronously, released synchronously outside the block |
| TEST_EN | in | test mode; synchronised in two flip-flops |
| RE_I, RA_I[3:0], WE_I, WA_I[3:0], D_I[15:0] | in | your port, passed to the macro while test mode is off |
| Q[15:0] | in | the macro's read data |
| RE, RA[3:0], WE, WA[3:0], D[15:0] | out | to the macro's inputs |
| DONE | out | the March has finished |
| FAIL | out | at least one read differed from the expected word |
| FAIL_ADDR[3:0], FAIL_BIT[3:0] | out | word address and lowest differing bit of the first failing read |

#### Mode change

TEST_EN passes through two flip-flops, then a third holds the last mode. The macro's inputs come
from your port while the synchronised mode and the last mode are both off, and from the self-test
while both are on. In the one cycle in which they differ (the change-over) RE = WE = 0, so the
macro neither reads nor writes while its inputs switch source. Raising TEST_EN after a CLK rise
gives your port two more rises, the change-over at the third, an idle cycle, and the first write
of the March at the fifth rise. Lowering TEST_EN in the middle of a March aborts it: DONE stays
low, and the macro is back on your port at the fourth rise.

#### Algorithm and cycles

March C- over the 16 words, one macro operation a cycle:

| element | operations | order | cycles |
|---|---|---|---|
| M0 | w0 | up | 16 |
| M1 | r0, w1 | up | 32 |
| M2 | r1, w0 | up | 32 |
| M3 | r0, w1 | down | 32 |
| M4 | r1, w0 | down | 32 |
| M5 | r0 | up | 16 |

w0 writes the word's data background and w1 its inverse. The background is a checkerboard: bit b
of word a holds (a + b) mod 2 for w0 (0xAAAA in even words, 0x5555 in odd words), so neighbouring
columns and neighbouring rows hold opposite data, the pattern that the macro's own pattern bench
writes first. The self-test never reads and writes in the same cycle, so it never reads the row
being written.

A read launched by the self-test in cycle n is captured by the macro at the next CLK rise, its data
appears on Q within that CLK-high phase and holds, and the self-test compares Q with the expected
word at the rise after that. The whole March takes 165 CLK rises from the rise after TEST_EN is
raised to DONE (1.65 us at 100 MHz): two for the synchroniser, the change-over, one idle cycle,
160 operations, and the last compare.

#### Status

FAIL, FAIL_ADDR and FAIL_BIT are set by the first read that differs from the expected word. When
several bits of that word differ, FAIL_BIT is the lowest of them. Later failing reads never change
them. A Q bit that is unknown (X in simulation, for example the model's read with no margin) counts
as a failing bit. DONE, FAIL, FAIL_ADDR and FAIL_BIT hold until the next start of a March or a
reset; reset clears them to 0.

#### Faults detected

March C- detects every stuck-at fault, every transition fault, address decoder faults, and
inversion, idempotent and state coupling faults between any two cells. The bist bench plants these
cell faults in the model's storage and checks the reported address and bit against the first
failing read worked out from the March elements (in `benches/bist.sv`, one line each):

| case | planted fault (row, bit) | first failing read | reported |
|---|---|---|---|
| stuck_at_0 | (5, 3) stuck at 0; w0 stores 0 there | M2 r1 at row 5 | 5, 3 |
| stuck_at_1 | (12, 8) stuck at 1; w0 stores 0 there | M1 r0 at row 12 | 12, 8 |
| transition_no_fall | (10, 5) cannot fall; w0 stores 1 | M2 r1 at row 10 | 10, 5 |
| transition_no_rise | (3, 12) cannot rise; w0 stores 1 | M3 r0 at row 3 | 3, 12 |
| coupling_rise_up | a rise of (6, 2) forces (7, 2) to 0 | M1 r0 at row 7 | 7, 2 |
| coupling_fall_up | a fall of (11, 9) forces (12, 9) to 1 | M2 r1 at row 12 | 12, 9 |
| two_bits_lowest | (9, 13) and (9, 3) stuck at 0 | M2 r1 at row 9 | 9, 3 |
| first_failure_kept | no-fall (10, 5) and no-rise (3, 12) | M2 r1 at row 10 (row 3 fails last, in M5) | 10, 5 |
| unknown_read | (14, 0) reads unknown | M1 r0 at row 14 | 14, 0 |

The bench also checks that the fault-free March issues exactly the 160 March C- operations in
consecutive cycles, that your port reaches the macro unchanged in functional mode (200 random
cycles, then 16 words written and read back through the model), the change-over cycles in both
directions, and a restart after an abort.

### Runs and results

| run | command | result |
|---|---|---|
| bist (Icarus 13, around the model of branch m7, commit a69f074) | `signoff sim signoff/nailrf.toml bist --corner tt` | 14 cases, failures = 0 |
| bist_reset (Icarus 13) | `signoff sim signoff/nailrf.toml bist_reset --corner tt` | 57,564 output-bit samples, unknown_outputs = 0 |
| logic fault (FAIL_ADDR overwritten by later failures) | `signoff run signoff/nailrf.toml --only faults` | caught by logic_bench: failures = 1 |
| synthesis | `yosys -p "read_slang rtl/nailrf_bist.sv; synth -top nailrf_bist"` | 0 errors, 0 warnings; 213 generic cells, 39 flip-flops |
| bist_spice: the RTL in Icarus through d_cosim, driving the transistor macro with the extracted column, tt (1.8 V, 27 C), 100 MHz | `make bist-spice` | done = 1, fail = 0, fail_addr = 0, fail_bit = 0; DONE rose at 1670.2 ns; 68 minutes of one ngspice run, 3.5 GB |
| the same at commit cc0a0b1 (one-stage dout, sense with MP3 W=6) | `make bist-spice` | done = 1, fail = 0, fail_addr = 0, fail_bit = 0; DONE rose at 1670.2 ns; 69 minutes |

The reset test holds RST_N low with every other input unknown and TEST_EN toggling every 3.3 ns,
releases it 1 ns after a CLK rise, and then samples every output bit (36) at every CLK edge for 500
cycles, toggling your port at random times within each cycle, keeping Q unknown throughout, and
toggling TEST_EN with pulses shorter than the synchroniser, a whole March (which completes and
reports FAIL, since Q is unknown) and an abort. Reset is then asserted in the middle of a cycle
during a March and released again, and 300 more cycles are sampled. With the reset of FAIL_ADDR
removed from a scratch copy of the RTL, the same test counts 24 unknown samples.

In the transistor run the clock (50 ohm, 100 ps edges, first rise at 10 ns) is shared by the
macro and, through an ADC bridge at VDD/2, by the self-test. The self-test's outputs reach the
macro's inputs through DAC bridges with 100 ps edges and 1 kohm, changing 150 ps after its CLK
input crosses VDD/2, as in the macro's other benches; Q returns through an ADC bridge that reads
unknown between 30 and 70 % of VDD. Every cell starts from the inverse of the checkerboard, so each
w0 flips its cell. Reset is released 1 ns after the first CLK rise and TEST_EN raised 1 ns after the
second; DONE rose 150 ps after the 167th rise (1.65 us of March after TEST_EN), as in the Icarus
bench. The run covers the 80 writes and 80 reads of the March, among them a read of the row written
in the cycle before at each element boundary (rows 15 and 0). It was run once, at tt only.

### Failures met

**An unknown read must fail.** A compare written as a vector equality (a bit is good where
`~(Q ^ expected)` is 1) lets an unknown Q bit through in simulation: the unknown condition of the
status register's `if` is taken as false, FAIL stays low and FAIL_BIT is never written. A scratch
copy of the RTL with that compare passes the bist bench's unknown_read case as a good March
(failures = 1). The RTL marks each bit good only on an exact match, in an if-else, so an unknown bit
is a failing bit and FAIL, FAIL_ADDR and FAIL_BIT stay known (unknown_read reports 14, 0;
bist_reset counts no unknown status bit with Q unknown throughout).

**The bench must see the order of the elements.** Single-cell stuck-at and transition faults are
found whatever the address order, so they cannot tell an up element from a down one. The two
coupling cases can: a scratch copy with up(r0,w1) run downwards reports no failure for
coupling_rise_up, and the march_sequence case counts 32 operations out of order (failures = 2).
A scratch copy that skips the change-over cycle is caught by mode_change (failures = 1).

## Self-test flow (flow/)

The self-test `rtl/nailrf_bist.sv` goes through the kit's stock OpenROAD-flow-scripts (ORFS) on
sky130_fd_sc_hd at 100 MHz, from RTL to a routed and finished layout. The constraints carry the
macro's own timing on the ports between the self-test and the macro, so that the flow closes the
paths into and out of the macro as well as its own.

### Running it

    make flow              # flow/run.sh: ORFS in $FLOW_HOME, work area build/flow/
    signoff sim signoff/nailrf.toml flow --corner tt
    make macro-timing      # flow/macro_timing.sdc from the read and inreg benches at every corner

`make flow` empties `build/flow/` and runs ORFS's `finish` target with `flow/config.mk`, on two
cores. ORFS writes nothing into `$FLOW_HOME`. The `flow` bench (`benches/flow.py`, a command bench
with no corners) then times the finished netlist `6_final.v` with its extracted parasitics
`6_final.spef` in OpenSTA, at the four corners of `flow/config.mk` with the project's SDC, and reads
the detailed router's log. It prints setup and hold slack at each corner, the worst setup and the
worst hold slack over all four (`logic_setup`, `logic_hold`; setup binds at a slow corner, hold at
a fast one), the same for the paths into the macro's inputs and out of its Q, and the violations
left after detailed routing (router DRC plus antenna nets). It fails without a figure when
`flow/config.mk` does not list the four corners with an ss view for each slow one and an ff view
for each fast one, when any corner's report is missing, empty, unparsed or times no path, or when
`check_setup` finds an unconstrained endpoint, a missing clock or a loop.

### Flow settings (`flow/config.mk`)

| setting | value | reason |
|---|---|---|
| platform, design | sky130hd, nailrf_bist | |
| HDL front end | slang | SystemVerilog as written |
| CORNERS | slow_cold slow_hot fast_cold fast_hot | the stock flow repairs one corner unless all are listed |
| SLOW_COLD_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | at 1.60 V the library is slower cold (below) |
| SLOW_HOT_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's hottest ss view; the macro's slow corner is 1.62 V, 125 C |
| FAST_COLD_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's highest-supply ff view; the macro's fast corner is 1.98 V, -40 C |
| FAST_HOT_LIB_FILES | sky130_fd_sc_hd__ff_100C_1v95 | ff at 100 C is faster on some arcs than at -40 C (below) |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.55 | about 270 cells and 92 pins |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.2 ns, 0.1 ns | repair beyond zero, so the routed parasitics keep both slacks positive |
| OR_SEED | 42 | fixed seed for the detailed router |
| NUM_CORES | 2 | |

The ss and ff views at 1.60 V and 1.95 V exist at -40 C and 100 C only. Neither temperature is
the worse one on every arc: mid-table (middle index of the first arc's table), ss_n40C_1v60 is
slower than ss_100C_1v60 by 9 % on dfxtp_1's clock-to-Q rise, 10 % on mux2_1's fall, 16 % on
xor2_1's fall and 19 % on inv_1's rise, more than the 5 % derate; ff_100C_1v95 is faster than
ff_n40C_1v95 on inv_1's rise (0.094 against 0.106 ns) and xor2_1's fall (0.132 against 0.145 ns).
So both checks run at both temperatures.

Synthesis maps to the typical view, as the platform does. The stock clock-tree repair step is kept:
no constraint follows the tree (see below), so the SDC needs no second reading after the tree is
built.

### Constraints (`flow/nailrf_bist.sdc`)

| item | value |
|---|---|
| clock CLK | 10 ns; uncertainty 0.2 ns setup, 0.05 ns hold |
| derate | 5 % on cells and nets, early 0.95 and late 1.05, at every corner |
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

### Macro timing (`flow/macro_timing.sdc`)

`flow/macro_timing.py` writes this file from the runs of `make macro-timing`:

- Latest clock-to-Q: `t_clk_rwl_ns + t_access_ns` of the read bench (extracted column in the
  macro), at each corner and both temperature ends; the largest is the SDC's -max.
- Earliest clock-to-Q: `t_clk_q_min_ns` of the read bench, CLK rise 50 % to the first 50 %
  crossing of Q in any read cycle, least over every bit and read; the least over the runs is the
  SDC's -min. Q is invalid between the two on every read: a held 1 falls as LAT opens while X is
  still precharged, and comes back when X discharges. The generator fails without writing when a
  run lacks the figure, prints it garbled, or has it outside 0.05 ns to its latest Q. The bench
  prints it only when every read that changes Q (1 after 0, 0 after 1) has its crossing. A read
  that leaves Q still must not fail a measure (signoff voids a run on one), so each cycle's measure
  looks for the crossing on a helper vector that is pulled below zero 0.1 ns before the next CLK
  rise; one found in the cycle's last 1 ns counts as none (LAT is closed then).
- Setup and hold: the inreg bench (`benches/inreg.sp`) at each corner and both temperature ends;
  the largest of each.

Figures of `make macro-timing` at commit 3d46ec7 (one-stage dout, sense with MP3 W=6; read bench
on the extracted column in the macro, inreg on the schematic registers), as written to
`flow/macro_timing.sdc`:

| corner | CLK to RWL, -40 / 125 C (ns) | CLK to Q, -40 / 125 C (ns) | first Q move, -40 / 125 C (ns) | setup (ns) | hold (ns) |
|---|---|---|---|---|---|
| tt | 1.018 / 1.111 | 1.835 / 1.915 | 0.977 / 1.073 | 0.021 | 0.025 |
| ss_hot | 1.543 / 1.530 | 2.631 / 2.837 | 1.491 / 1.507 | 0.041 | 0.037 |
| ff_cold | 0.739 / 0.847 | 1.273 / 1.378 | 0.715 / 0.820 | 0.020 | 0.016 |
| fs_cold | 1.238 / 1.319 | 2.377 / 2.364 | 1.211 / 1.303 | 0.036 | 0.041 |
| sf_hot | 0.888 / 0.978 | 1.503 / 1.653 | 0.836 / 0.933 | 0.018 | 0.017 |

| SDC figure | value | from |
|---|---|---|
| macro_clk_q_max_ns | 2.837 | ss_hot, 125 C: 1.530 + 1.307 |
| macro_clk_q_min_ns | 0.715 | ff_cold, -40 C: the first Q crossing, a held 1 falling as LAT opens |
| macro_setup_ns | 0.042 | ss_hot |
| macro_hold_ns | 0.042 | fs_cold |

Each figure is rounded to the picosecond on its safe side. The first Q move comes 16 to 52 ps
before RWL's 50 % point at every run: LAT opens on the precharged X before the wordline has
risen. The previous file (commit 8ba55e9, four-stage dout and MP3 W=4) held 3.319 ns for the
latest Q and 0.706 ns for the earliest, the latter the least CLK-to-RWL time standing in for a Q
edge that was not measured then. The settled clock-to-Q of the input registers is 0.13 ns
(ff_cold) to 0.29 ns (ss_hot).

The inreg bench drives CLK through 50 ohm with 100 ps edges into all 26 input registers and ctrl,
as the macro's benches do, with the CLK, WDEN and PREW_B straps of `cells/nailrf_wires.sp`, and
each data input through 1 kohm with 100 ps edges. The ten address and control registers are dff
schematics, and the sixteen data registers are drawn din blocks (extracted, with their write
drivers). Eight registers are searched at once, setup on RA0 (data rising), RA1 (falling), D0
(rising) and D1 (falling), and hold on RA2, RA3, D2 and D3 in the same way. The RA registers load
the read predecoder. A capture passes when Q (the din's inner DQ) crosses VDD/2 no later than 1.1
times its settled clock-to-Q (measured with the data 2 ns before the edge) and Q still holds the
new word 2.4 ns after the edge. A CLK rise at 0.5 ns loads the old word, and the rise at 4 ns is
the edge under test. Each search checks its two bounds first (setup -0.4 to 1.0 ns, hold -1.0 to
0.6 ns), then bisects ten times (1.4 ps), 13 transients of 6.5 ns in all. Setup and hold are
stated between the 50 % points of D and CLK at the macro's pins, from the last passing run.

### Results

From the CI run on a clean clone of commit cc0a0b1 (`make flow`, then the flow bench inside
`signoff run signoff/nailrf.toml`), with the four corners of `flow/config.mk` above and the macro
timing above (0.715 to 2.837 ns on Q):

| slack (ns) | setup ss -40 C | setup ss 100 C | setup ff -40 C | setup ff 100 C | hold ss -40 C | hold ss 100 C | hold ff -40 C | hold ff 100 C |
|---|---|---|---|---|---|---|---|---|
| all paths | 3.315 | 3.894 | 6.030 | 6.063 | 0.306 | 0.425 | 0.154 | 0.168 |
| into the macro (RE, RA, WE, WA, D) | 5.409 | 5.676 | 6.382 | 6.372 | 0.962 | 0.895 | 0.348 | 0.360 |
| out of the macro (Q) | 3.315 | 3.894 | 6.030 | 6.063 | 1.435 | 1.380 | 0.849 | 0.831 |

| figure | value |
|---|---|
| worst setup slack, logic_setup | 3.315 ns (ss, -40 C, a path from Q) |
| worst hold slack, logic_hold | 0.154 ns (ff, -40 C) |
| violations after detailed routing, logic_route | 0 (router DRC 0, antenna 0) |
| cells after synthesis | 270, 2437 um2 (`synth_stat.txt`) |
| cells in the layout | 456 without fill (39 registers, 102 taps, 94 timing-repair buffers, 5 clock buffers), 3541 um2 (`6_report.json`) |
| die | 92.1 x 92.1 um, 45 % utilised |
| run time of `make flow` | 135 s in CI |

The cold ss corner sets setup, on a path from Q, 0.579 ns less than at 100 C. Against the run at
commit 8ba55e9 (2.858 ns setup, with the latest Q at 3.319 ns) the setup slack grew by 0.457 ns,
close to the 0.482 ns by which the latest Q came in. Hold binds at the cold ff corner, as before
(0.154 ns then and now).

`doc/flow_layout.png` is ORFS's placement picture of the finished layout (`final_placement` in
`build/flow/reports/`): the pins of the macro's ports and the user's port on all four sides.

### Traps met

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
  `--out` and all five corners in one call, with the Makefile's JOBS (one run a 4.5 GB of
  available memory).
- The read bench's access time covers discharging reads only. On a read of 0 after a read of 1, and
  on a read of 1 after a held 1, Q falls as LAT opens, 0.78 ns before the discharging reads' Q at
  ff_cold, -40 C, so the bench also prints the earliest Q crossing of any read (above).

### What CI needs

CI must run `make flow` before `signoff run`, with ORFS in `$FLOW_HOME` (`/opt/orfs/flow`),
`openroad`, `yosys` (with its built-in slang front end) and OpenSTA's `sta` on PATH, the kit's
sky130_fd_sc_hd Liberty under `$PDK_ROOT`, and the self-test RTL at `rtl/nailrf_bist.sv`. The flow
takes about 2 minutes. `make macro-timing` is not part of CI: it takes about half an hour and its
output is committed. CI runs the same read and inreg benches, and the rows `input_setup`,
`input_hold` and `clk_to_q_min` hold them to the committed SDC's figures.

## Real-number model (model/nailrf.sv)

### The model

`model/nailrf.sv` is a real-number model of the macro with the ports and timing of the transistor
macro. Inputs are captured at CLK rise. A read drives Q at CLK rise + T_CLK_RWL + t_access, where

    t_access = T_WL
             + C_BL (V_PRE - V_TRIP) / I_CELL
             + T_SENSE
             + T_DOUT

from RWL at 50% to Q at 50%, as the read bench measures it. T_WL is the word line's edge, the
second term the cell's discharge of RBL to the trip level, T_SENSE the sense from RBL at V_TRIP to
X at 50%, and T_DOUT dout from X at 50% to Q at 50%. Each term comes from a deck of its own block.
A read of a stored 0 changes Q at the same time. The swing is V_PRE - V_REL C_BL / (C_BL + C_VG),
the charge sharing of RBL with RVG once RVG is released. A write lands at the CLK fall that ends
its access phase. Q goes unknown on a read with no margin (V_PRE - V_TRIP at or below zero), on a
read of the row being written in the same cycle, on an unknown input at CLK rise, and, for each bit
that reads 0, when CLK stays high past the time at which RBL has drooped by the margin. A held 0
droops as

    droop(t) = V_EQ - n_one V_MID + (I_IDLE + I_SEL + n_one I_ONE) t / C_BL

where n_one is the number of the column's other cells storing 1. V_EQ is RBL's fall as u joins
it once MN6 is off, V_MID the charge that each cell storing 1 returns from its stack's midpoint,
and the currents are the leakage of the idle column (sense, divider and 16 cells storing 0), the
addition of the read cell with its stack half on, and the addition of each cell storing 1.
An unknown write enable, address or data leaves unknown every bit that the write might change.

The model compiles with `iverilog -g2012` and no include path or define. Its parameter defaults
are the typical corner's: `make model-params` writes `model/params/CORNER.svh` at each corner and
then rewrites the block between `BEGIN typical` and `END typical` in `model/nailrf.sv` from
`model/params/tt.svh` (`python3 benches/model.py --defaults model/params/tt.svh`), and
`tests/test_model.py` checks that the two agree. A corner's file is a list of named parameter
overrides, used as `nailrf #(`include "model/params/ss_hot.svh") u_macro (...)`.

Units are those of the circuit: fF, uA, V and ns, so that fF V / uA = ns.

### The model bench

`benches/model.py` runs at the corner that signoff gives it, on the extracted column from
`$SIGNOFF_NETLIST` and the schematics of the other leaf cells:

| parameter | block simulation |
|---|---|
| V_PRE, V_TRIP | the margin bench's own deck (column + dout); V_PRE is the lower of RBL at the end of precharge and at RWL 50%, as the margin row takes it |
| I_CELL | `model_cell.sp`: RBL swept slowly from V_PRE to V_TRIP with row 0 read, less an idle column's current; I_CELL = (V_PRE - V_TRIP) / integral of dV / I(V), the constant current that gives the same discharge time |
| V_EQ, V_MID | `model_hold.sp`: two free columns in the hold condition (CLK held high as the hold bench drives it, row 0 storing 0 read). V_EQ is RBL at the end of RWL's edge less its mean 8 to 12 ns later, with every other cell storing 0. V_MID is the difference of the two columns' RBL 100 ns after the edge (rows 1 to 15 storing 1 against 0) over 15, with the 15 cells' extra leakage over that time added back |
| I_IDLE, I_SEL, I_ONE | `model_leak.sp`: three columns in the same phases with RBL held at the hold level, their charge over 100 ns after settling: every cell storing 0 and no word line; the read cell storing 0 with RWL high added; rows 1 to 15 storing 1 added (per cell) |
| C_BL | `model_cap.sp`: charge into RBL ramped from V_PRE to V_TRIP in about the read's time (100 fF assumed for the ramp), so that u follows RBL as it does in a read |
| C_VG | `model_cap.sp`: charge into RVG ramped from 0 V to V_PRE / 2 with MN10 off |
| T_WL | `model_sense.sp`: a second column with RBL held at the middle of the swing, beside the read column; RWL 50% to the step of current that delivers the cell's charge |
| T_SENSE, V_REL | `model_sense.sp`: a column read of 1 after 0, X loaded by its dout and Q by 6.7 fF; RBL through V_TRIP to X 50%, and RBL where the release inverter's output falls. It also gives y's 20, 50 and 80 % points for `model_dout.sp` |
| T_DOUT | `model_dout.sp`: dout alone, X pulled down by a stand-in of the sense's output stage (an NMOS of MN9's size whose gate passes through y's 20, 50 and 80 % points from `model_sense.sp`) with X's wire from the column's netlist (1.24 fF), Q loaded by 6.7 fF (a dfxtp_1 D pin and 5 fF, as the macro benches load it); X 50% to Q 50% |
| T_CLK_RWL | the phases bench's deck (registers, ctrl, decoder, wldrv) |

In both `model_sense.sp` and `model_dout.sp` the phase lines come from ctrl itself, clocked
through 50 ohm behind the address and control registers, with each line loaded as in the macro:
the columns and douts that the deck leaves out are capacitors from `model_load.sp`'s charge per
edge (13 on each line in the sense deck; 16 columns on PRE, PRE_B and SE_B and 15 douts on
PREX_B and LAT in the dout deck). ctrl is simulated rather than replayed from measured edges
because the read's start level is set by PRE's edge against PRE_B's (see "The sense-path gap"),
and dout's delay by LAT's and PREX_B's lead on X, which follow from ctrl's loads at the corner. In
the sense deck RWL is driven by the read decoder and wldrv with 16 columns' RWL pins on each row:
in the macro the columns' RWL pins hang on wldrv's output with no wire between them, so this is
the edge at the far column. The dout deck has no `.ic` on dout's nodes: its first cycle reads a 0
(the stand-in's gate low), which sets Q low before the read of 1.

The transistor read is the read bench's deck on the whole macro, with a print of each case's access
added (a 1 after 0 on the stored-1 background, near and far rows, 16 cases). The model runs in
Icarus on the same rows and contents. `access_error_pct` is the worst absolute error over the
cases; `model_access_ns` and `spice_access_ns` are the worst of each. The bench also splits the
transistor read as the model is split, on bits 0 and 1: RWL 50% to RBL at V_TRIP
(`spice_t_bitline_ns`, against the model's `model_t_bitline_ns` = T_WL + C_BL (V_PRE - V_TRIP) /
I_CELL), RBL at V_TRIP to X 50% (`spice_t_sense_ns`, against T_SENSE) and X 50% to Q 50%
(`spice_t_dout_ns`, against T_DOUT), each the worst over those cases. At 125 C it reruns
`model_hold.sp` and `model_leak.sp` and the hold bench's own deck, and prints the droop over the
hold bench's 100 ns window from the model's terms with 15 cells storing 1
(`model_droop_hot_mv_per_us`) beside the hold bench's `droop_mv_per_us`
(`spice_droop_hot_mv_per_us`).

### Results

The model bench at each corner, at commit 37962cb for tt and 3d46ec7 for the other four (the only
change between them is `cells/column_wires.sp`, which the model bench does not read), with the
one-stage dout and the sense with MP3 W=6: `signoff sim signoff/nailrf.toml model --corner C
--samples 0 -j 1 --out build/model-params/C`; `model/params/C.svh` are these runs' parameters, as
`make model-params` copies them. Access on the extracted column in the macro against the model in
Icarus, and the droop of a held 0 at the corner's 125 C end, model against the hold bench:

| corner | error % | model ns | extracted ns | V_PRE / V_TRIP V | C_BL fF | C_VG fF | I_CELL uA | T_WL ns | T_SENSE ns | T_DOUT ns | T_CLK_RWL ns | droop at 125 C, model / holdlong mV/us |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.21 | 0.803 | 0.821 | 1.100 / 0.951 | 75.6 | 20.2 | 87.8 | 0.034 | 0.558 | 0.082 | 1.038 | 38.4 / 38.4 |
| ss_hot | 0.96 | 1.315 | 1.307 | 1.075 / 0.936 | 73.8 | 20.7 | 43.4 | 0.059 | 0.910 | 0.110 | 1.492 | 84.7 / 83.4 |
| ff_cold | 3.52 | 0.515 | 0.534 | 1.197 / 1.036 | 80.5 | 19.7 | 152.7 | 0.023 | 0.343 | 0.064 | 0.734 | 35.4 / 34.5 |
| fs_cold | 2.04 | 1.139 | 1.140 | 0.926 / 0.727 | 74.5 | 20.9 | 57.4 | 0.051 | 0.737 | 0.094 | 1.227 | 46.1 / 45.1 |
| sf_hot | 3.39 | 0.653 | 0.676 | 1.386 / 1.224 | 77.0 | 19.5 | 111.6 | 0.024 | 0.441 | 0.076 | 0.949 | 67.5 / 65.8 |

Every corner is inside the 15 % row and the 5 % aim; ff_cold (3.52 %) is closest to the aim. The
droop terms agree with the hold bench within 3 % at every corner. The model's terms against the
same split of the transistor read (bits 0 and 1, worst case), y's rise that drives the stand-in,
and the error that a factor of 2 or 1/2 in C_BL would give (estimated from the worst model and
transistor figures, with the discharge term C_BL (V_PRE - V_TRIP) / I_CELL doubled or halved):

| corner | T_WL + bitline, model / extracted ns | T_SENSE / extracted trip to X ns | T_DOUT / extracted X to Q ns | y 20-80 % ps | discharge term ns | error % with C_BL x 2 / C_BL / 2 |
|---|---|---|---|---|---|---|
| tt | 0.163 / 0.164 | 0.558 / 0.558 | 0.082 / 0.100 | 364 | 0.128 | 13.4 / -10.0 |
| ss_hot | 0.295 / 0.286 | 0.910 / 0.901 | 0.110 / 0.121 | 658 | 0.235 | 18.6 / -8.4 |
| ff_cold | 0.108 / 0.115 | 0.343 / 0.346 | 0.064 / 0.075 | 255 | 0.085 | 12.4 / -11.5 |
| fs_cold | 0.309 / 0.306 | 0.737 / 0.730 | 0.094 / 0.113 | 383 | 0.258 | 22.6 / -11.4 |
| sf_hot | 0.136 / 0.143 | 0.441 / 0.438 | 0.076 / 0.096 | 385 | 0.112 | 13.1 / -11.7 |

For comparison, the same bench at commit 25e9e13 (four-stage dout, sense with MP3 W=4) gave at tt
T_SENSE 0.575 ns, T_DOUT 0.234 ns, model 1.002 ns against 1.032 ns, error 2.92 %; and at commit
8ba55e9, before the split (T_SENSE from the trip to Q), T_SENSE 0.810 ns, model 1.004 ns against
1.032 ns, error 2.73 %.

### What the agreement tests

The model's access is a sum of terms from four separate decks, none of which contains the path of
another: the word line and the bitline (`model_sense.sp`'s held column, `model_cap.sp`,
`model_cell.sp` and the margin deck), the sense up to X (`model_sense.sp`, stopping at dout's
input) and dout (`model_dout.sp`, with no column). The second table above shows each term against
its own piece of the macro read. The bitline and the sense agree within 7 % at every corner.
T_DOUT reads 11 to 21 ps under the macro's X to Q; "The sense-path gap" below found the read
deck's `.tran 100p` to make the macro read about 25 ps slower after the trip at tt, which fits this
gap; that cause was not rerun on the one-stage dout. This gap is the largest part of the error at
every corner.

The row still weighs each term by its share of the access. At tt the cell's discharge C_BL
(V_PRE - V_TRIP) / I_CELL is 0.128 ns of 0.803 ns. A factor of 2 in C_BL (or 1/2 in I_CELL) adds
0.128 ns, and the error becomes about 13.4 %; a factor of 1/2 in C_BL takes 0.064 ns off, about
-10.0 %. Both are inside the 15 % row, so a factor of 2 in C_BL or I_CELL alone is not caught by it
at tt, ff_cold or sf_hot (12.4 to 13.4 %); at ss_hot and fs_cold the doubling is (18.6 and
22.6 %), and the halving never is. It is caught by the 5 % aim and by the split figures
(`model_t_bitline_ns` 0.291 ns against `spice_t_bitline_ns` 0.164 ns at tt, which no row reads).
A factor of 2 either way in T_SENSE (0.558 ns at tt) gives 65.8 % or -36.2 % and is caught at
every corner. T_DOUT is now 0.064 to 0.110 ns, so a factor of 2 either way in it gives 7.8 to
9.1 % or -3.6 to -9.5 % and is not caught by the row at any corner.

### Where a held 0's droop goes

The hold bench (`benches/holdlong.sp`) takes `droop_mv_per_us` as RBL's fall from the end of RWL's
edge (2.1 ns) to 100 ns later. Run with its waveform written out at 125 C, that fall is mostly not
leakage. It has three parts, in this order:

1. The hand-over step. In precharge u sits about 0.12 V under RBL (the divider's drop). Once PRE
   turns MN6 off, the top leg (MP5's strings and MN5) carries charge from RBL into u until the two
   are equal, within about 3 ns of RWL at ss_hot. RBL falls 14.5 mV at ss_hot, 8.5 at sf_hot, 4.9
   at tt, 3.9 at fs_cold and 1.4 mV at ff_cold (u rises 40 mV at ss_hot).
2. The midpoints' return. A cell storing 1 that is not read has its Q-gated device on and its
   RWL-gated device off, so its stack's midpoint follows RBL up in precharge and is left about
   30 mV above RBL by the step. It returns that charge through a device with 0.6 V of gate drive
   at ss_hot, so slowly: RBL rises 1.8 mV between 10 and 100 ns at ss_hot, with 15 such cells.
3. Leakage, from 200 ns to 2 us: 1.9 (ss_hot), 2.7 (tt), 7.7 (ff_cold), 1.7 (fs_cold) and
   9.8 mV/us (sf_hot) at 125 C.

The leakage at the hold level was taken apart device by device (`op` of the holdlong column at
ss_hot, 125 C, RBL held at 1.0238 V, every device's drain and junction currents): 264 pA leaves
RBL. Each of the 15 cells storing 1 takes 15.5 pA (7.4 pA through its RWL-gated device, off with
about 1 V across it, and 8.1 pA in its RBL diffusion's junction); MP5's strings pass 30 pA into u,
which leaves through MN6 and u's junctions; MN5's RBL-side junction takes 19 pA and the read
cell's 8 pA. MP4's drain junction, in its n-well on VDD, feeds 27 pA back into RBL. The earlier
I_LEAK (every word line low, y held reset) was negative at the hot corners because it left MP7
off, so MP3's leakage reached RBL through MP4; in evaluation MP7 is on and that current goes into
y instead.

The model therefore takes the step, the midpoints' return and the leakage as separate measured
terms (`model_hold.sp`, `model_leak.sp`, table above). A transient with RBL held by a source and
1 ns time steps gave currents of plus and minus 200 nA from step to step: the trapezoidal
integration rang on the cells' midpoints. `model_leak.sp` therefore takes each current as charge
over 100 ns. Its RBL is held from the start, so its midpoints never rise above RBL; the return
is measured by `model_hold.sp`'s free columns. Note that the margin row takes V_PRE at RWL 50%,
before the step: a held 0 settles V_EQ - 15 V_MID lower (17 mV at tt, 27 C; 12 mV at ss_hot).

### The sense-path gap

With the first parameters (commit 58162b5) the transistor macro was 40 to 65 ps slower than the
model, which agreed with its own column bench within 0.6 %. In this section T_SENSE is the older
single term, RBL at V_TRIP to Q 50%:

| corner | error % | model ns | extracted ns | column bench ns | V_PRE V | V_TRIP V | C_BL fF | C_VG fF | I_CELL uA | T_WL ns | T_SENSE ns | T_CLK_RWL ns | swing model / extracted V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.91 | 1.140 | 1.198 | 1.133 | 1.087 | 0.900 | 112.1 | 18.4 | 87.4 | 0.032 | 0.867 | 0.999 | 0.697 / 0.705 |
| ss_hot | 2.41 | 1.787 | 1.831 | 1.758 | 1.043 | 0.891 | 107.3 | 18.9 | 43.2 | 0.052 | 1.357 | 1.452 | 0.600 / 0.575 |
| ff_cold | 5.36 | 0.757 | 0.800 | 0.755 | 1.166 | 0.970 | 118.1 | 17.8 | 151.6 | 0.022 | 0.583 | 0.713 | 0.765 / 0.789 |
| fs_cold | 1.53 | 1.591 | 1.610 | 1.568 | 0.949 | 0.691 | 107.9 | 19.1 | 57.2 | 0.048 | 1.055 | 1.179 | 0.656 / 0.649 |
| sf_hot | 5.93 | 0.918 | 0.976 | 0.915 | 1.329 | 1.154 | 114.6 | 17.6 | 110.7 | 0.023 | 0.714 | 0.917 | 0.765 / 0.777 |

Runs at tt to find the cause (the model bench's run folders, decks edited by hand, the read's
bit 0 on row 0; times from RBL crossing V_TRIP):

| run | RWL to trip ps | trip to y | trip to X | trip to Q | RBL at RWL V | u at RWL V | access ns |
|---|---|---|---|---|---|---|---|
| column bench, 5 ps step (as committed) | 267 | 601 | 629 | 866 | 1.0854 | 1.0143 | 1.133 |
| column bench, 100 ps largest step, KLU and bypass | 270 | 601 | 628 | 880 | 1.0854 | 1.0147 | 1.150 |
| macro read as the read bench runs it (`.tran 100p`) | 285 | 624 | 643 | 911 | 1.0900 | 1.0359 | 1.198 |
| macro read with `.tran 10p` | 281 | 621 | 650 | 886 | 1.0929 | 1.0340 | 1.169 |
| column bench with the phases from ctrl, the decoder and wldrv, 13 columns' load | 278 | | | 887 | | | 1.165 |

Two causes, about equal at tt:

1. The read deck's time step. It runs `.tran 100p` (the largest step is TSTEP), so the macro's
   access reads 30 ps (2.5 %) slower than with `.tran 10p`, mostly after the trip (911 against
   886 ps). This part is the transistor figure's, not the model's, and it is left in: the model
   bench compares with the read deck as the read row runs it.
2. The phase lines. In the macro, PRE falls from the CLK pin while PRE_B rises late and slowly:
   10 to 90 % in 600 ps, 50 % only 671 ps before RWL (79 ps and 756 ps in the column bench). ctrl
   sizes PRE_B for 32 fF of column gates, but `model_load.sp` measures 10.3 fF a column on PRE_B
   (MP4 at W=3 and CP_u), 165 fF for 16; PRE carries 8.6 fF a column (138 fF against the 48 fF
   that ctrl and the phases bench assume) and SE_B 7.4 fF (118 fF against 48 fF). Between MN6
   turning off and MP4 turning off, MP3 keeps charging RBL with no divider current, so the read
   starts 5 to 8 mV higher with u 20 mV closer to RBL: the bitline takes 14 ps longer and y trips
   20 ps later. Replaying the macro's PRE_B, SE_B, PREX_B and LAT into the column bench moved the
   sense by -14 ps with PRE at the bench's time and by +39 ps with PRE 932 ps before RWL, so the
   result is set by PRE's time against PRE_B's, and the fix had to drive both from ctrl.

`model_sense.sp` now runs the column read behind the registers, ctrl, the read decoder and wldrv,
with each phase line loaded by the 13 columns that it leaves out. At tt its column access is
1.165 ns against the macro's 1.169 ns at 10 ps steps (T_SENSE 0.887 ns, was 0.867 ns).

### Failures met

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

**Held RBL's current swung by 200 nA from step to step.** Seen: `model_leak.sp`'s first cut read
the current at one time point; at ss_hot, 125 C it gave 240 nA at 10 ns and -18 nA at 1 us,
while the free column drooped 2 mV/us. Cause: with RBL held by a source and 1 ns steps, the
trapezoidal integration rang on the cells' midpoints and RVG. Fix: each current is the charge over
100 ns divided by 100 ns (264 pA at ss_hot, as the operating point gives).

**The model's droop at sf_hot was 26 % under holdlong's.** Seen: 70.1 against 94.1 mV/us in the
first `make model-params` of this change. Cause: V_MID came from the two free columns' levels at
100 ns, and the column with 15 cells storing 1 starts about 2 mV higher, which was counted as
midpoint charge. Fix: V_MID from each column's own fall from RWL's edge; sf_hot then 94.5 against
94.1 mV/us (hold terms alone at 125 C).

### The planted divider fault

`tests/faults/mn5_short.patch` draws and netlists MN5 (the divider's cold top leg) at L=0.5
instead of L=1, a slip in one field of `cells/sense.sp` and of `layout/sense.tcl`, so LVS still
matches. It is aimed at the row margin_sf_low_supply_cold. The model bench was run on a clone of
commit 3d46ec7 (one-stage dout, sense with MP3 W=6) with the patch applied and `make layout`,
`signoff sim signoff/nailrf.toml model --corner C --samples 0 -j 1` at tt and fs_cold (1.62 V,
-40 C), beside the same bench on the clean checkout at the same code (the runs of "Results" above).
The margin column is V_PRE - V_TRIP:

| corner | case | V_PRE V | V_TRIP V | margin mV | C_BL fF | V_REL V | T_SENSE ns | T_DOUT ns | model ns | extracted ns | error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | clean | 1.1004 | 0.9513 | 149.1 | 75.6 | 0.460 | 0.558 | 0.082 | 0.803 | 0.821 | 2.21 |
| tt | MN5 at L=0.5 | 1.1018 | 0.9499 | 151.9 | 73.2 | 0.488 | 0.508 | 0.081 | 0.749 | 0.774 | 3.22 |
| fs_cold | clean | 0.9258 | 0.7269 | 198.9 | 74.5 | 0.337 | 0.737 | 0.094 | 1.139 | 1.140 | 2.04 |
| fs_cold | MN5 at L=0.5 | 0.9300 | 0.7270 | 203.0 | 71.9 | 0.356 | 0.663 | 0.092 | 1.061 | 1.048 | 2.69 |

The figures that move are the sense's: T_SENSE falls by 51 ps at tt and 74 ps at fs_cold, C_BL by
2.4 and 2.6 fF, and V_REL rises by 28 and 19 mV, as u follows RBL through the stronger top leg.
T_DOUT moves by 1 to 2 ps with dout untouched, and the model follows the faulty circuit's read
within 3.3 % (54 and 78 ps faster; the transistor read 47 and 92 ps faster). I_CELL, T_WL and C_VG
do not move. On this design the fault raises V_PRE by 1.4 and 4.2 mV at the model bench's two
points, so their margin rises by 3 to 4 mV. These are not the points where the row catches the
fault (sf, 1.62 V, -40 C), and no margin bench was run on the patched copy for this table. At
commit 25e9e13 (four-stage dout, MP3 W=4) the same runs moved T_SENSE by 59 and 75 ps and V_PRE
by 1 and 5 mV; at commit 58162b5 (the divider's first drawn version) they moved V_PRE down by 3
and 9 mV.

On a patched copy with MP3 W=6 the margin bench gave 63.5 mV at sf, 1.62 V, -40 C, against the
row's 80 mV and 100.9 mV clean (the margin bench at that crossing on the patched copy, recorded
in the table of "Read access toward 1.2 ns"); the CI run's fault section is the record of it being
caught.

## Repairs after the review of the power landing

These are the repairs of findings R20 and R22 to R24 and T1 and T3, and a check of the CLK-fall
order at PRE. Runs are `signoff sim signoff/nailrf.toml BENCH --corner C --samples 0` on this
branch, with the drawn column extracted by `make layout`. "Before" is the same bench on the same
checkout before the change.

**The model and phases benches imported each other.** Seen: `model.py` took the phases bench's
run and `phases.py` took the model's deck text, ngspice run and wave reading. Fix: those helpers
(fill, template, with_includes, cell_library, cell_states, crossing, read_columns, ngspice) are in
`benches/spice.py`, which both import; their tests moved to `tests/test_spice.py`. No figure
changes.

**An addressed wordline that rose late or never fell was not missed (T1).** Seen: a stand-in with
RWL 4.6 ns late still gave t_clk_rwl_ns 1.00 and missed_wl 0. Cause: missed_wl counted an
addressed wordline as present when it was above VDD/2 anywhere in its cycle, and each edge was
searched in its own window with a failure ignored. Fix: an addressed wordline must rise between
CLK rise and CLK fall and fall between CLK fall and the end of its cycle, or it counts in
missed_wl and sets no timing figure. Run: `tests/test_phases_measure.py` (a read and a write
wordline rising after CLK fall, one never falling, one late but inside its phases); the phases
bench at tt and ff_cold gives missed_wl 0 and wrong_wl 0.

**The no-figure tests passed on a deck that failed to load (T3).** Seen: these tests only checked
that no figure was printed, which a deck that crashes also does. Fix: each test now asserts the
deck's own no-figure line (margin, power, write, read, inreg, standby), or that ngspice ran the
transient to its end and reported the named measure as failed (`tests/spicerun.py`); the phases
command's test checks its own message and that no traceback was printed.

**PRE rises before SE_B at CLK fall.** Seen: ctrl takes PRE from TOFF (D11) and SE_B from TOFFB
(D12), so the divider's switch MN13 closes while MP7 still joins n1 to y. Run: the first cycle of
`benches/model_sense.sp` (a read of 0 on the extracted column, with ctrl, the registers, the read
predecoder and the row drivers, each phase line loaded by 13 further columns), with measures added
around the CLK fall, through a configuration that includes `signoff/nailrf.toml`; then the same
with PRE's NOR taken from a tap on D15 (PRE rises after SE_B at 90%). y and X are the levels
between PRE's rise and SE_B's 90% (y) and before PREX_B falls (X):

| corner | PRE ahead of SE_B 50% | y before PRE | y peak | y peak, PRE late | X lowest | X lowest, PRE late |
|---|---|---|---|---|---|---|
| tt | 48 ps | 0.142 V | 0.158 V | 0.151 V | 1.769 V | 1.773 V |
| ff_cold | 27 ps | 0.152 V | 0.156 V | | 1.958 V | |
| fs_cold, -40 C | 44 ps | 0.076 V | 0.104 V | 0.097 V | 1.601 V | 1.604 V |
| fs_cold, 125 C | 90 ps | 0.229 V | 0.265 V | 0.257 V | 1.576 V | 1.577 V |

y rises by 4 to 36 mV in the window and stays under 0.27 V, and its peak is 7 to 8 mV lower with
PRE after SE_B. X dips 30 to 50 mV below VDD in both orders (LAT and SE_B switch beside it) and its
lowest level moves by 1 to 4 mV with the order. Q stays at 0. ctrl is left as it is.

**MN12 and MN6 are not matched (R23).** The margin bench now prints the divider current as CLK
rises (i_div_ua) and the current of MN12 and of MN8 at the trip (i_mn12_trip_ua, i_mn8_trip_ua,
and their sum i_trip_ua). Each is read from a probe copy of the device (MN6's and MN12's lower
device, MN8) whose terminals are driven by E sources from the sense's nodes, so it reads the same
on the schematic and on the extracted column. With ctrl's phases (below):

| point | divider uA | MN12 at trip uA | MN8 at trip uA | trip sum uA |
|---|---|---|---|---|
| tt, -40 C | 16.73 | 9.01 | 2.22 | 11.23 |
| tt, 125 C | 9.43 | 3.32 | 12.96 | 16.28 |
| ss_hot, -40 C | 10.07 | 10.72 | 0.08 | 10.80 |
| ss_hot, 125 C | 5.98 | 4.08 | 5.27 | 9.34 |
| fs_cold, 125 C | 6.55 | 5.25 | 8.82 | 14.07 |
| sf, 1.62 V, -40 C | 12.45 | 7.86 | 0.15 | 8.01 |

Hot, MN8 carries half or more of the trip current, and the trip current is 0.6 to 1.7 times the
divider's. The claim that MN12 asks MP3 for MN6's current is dropped from `cells/sense.sp` and
`layout/sense.tcl` (comments only; the layout is unchanged). Biasing MN12 as MN6 is and drawing the
pair between dummies would change the sense's devices and layout and was not done.

**The margin bench precharged for an ideal 4.5 ns (R22).** Fix: `benches/margin.sp` drives PRE,
PRE_B, SE_B, PREX_B and LAT from ctrl, a read in every cycle, each line loaded by 15 further columns
(the model bench's charge a column at tt) and its strap; each word line follows REN through 300
ohm. The precharge level is taken at PRE_B's rise and the ramp starts at 34 ns. At ss_hot, 125 C
ctrl leaves a 3.26 ns precharge phase after a read that took RBL to 0.47 V (3.77 ns at tt, 125 C).
Margin (mV):

| point | before (ideal phases) | with ctrl |
|---|---|---|
| tt, -40 C | 203.3 | 208.4 |
| tt, 125 C | 121.7 | 127.2 |
| tt, 1.62 V, -40 C | 217.3 | 204.8 |
| ss_hot, -40 C | 136.8 | 133.5 |
| ss_hot, 125 C | 126.0 | 141.1 |
| fs_cold, 125 C | 98.1 | 101.8 |
| sf, 1.62 V, -40 C | 101.2 | 105.1 |

The other margin points with ctrl's phases: ff_cold 161.0 and 128.3 mV, fs_cold, -40 C 158.2 mV,
sf_hot 224.3 and 164.6 mV (-40 and 125 C); the worst of all is 101.8 mV at fs_cold, 125 C.

At ss_hot, 125 C the precharge level rose from 1.099 to 1.126 V and the settled level from 1.062
to 1.077 V with the trip unchanged at 0.936 V: the level at the end of the shorter phase is higher,
as RBL comes down to its final level through the divider at that corner. The largest loss is 12.6
mV at tt, 1.62 V, -40 C. The tracking bench runs the same deck; its margin figures now use the
settled level that the margin row uses, not the level at the end of precharge. At tt, 40 draws:
correlation 0.9594 before, 0.9598 after; mean margin 182.2 mV (from the end of precharge) before,
147.4 mV (settled) after; margin sigma 2.00 and 2.04 mV. The draws differ from before, since ctrl's
devices now take their own mismatch draws from the same seeds. The model bench takes V_PRE from
this deck and was not rerun.

The planted sense faults were rerun on this deck, each on a patched copy with `make layout`. MN5
at half its length takes sf, 1.62 V, -40 C from 105.1 to 71.7 mV (63.5 mV before). The trip sink's
gates on VSS fall to -1.6 mV there but only to 76.3 mV (ss_hot, -40 C) and 79.3 mV (fs_cold,
125 C) on the margin row's ten points, 3.7 mV under its limit (73.7 mV at fs_cold, 125 C before),
so that fault is now aimed at the row margin_sf_low_supply_cold.

**The loop and tracking benches left the sense's inner wiring out (R20).** Fix: `cells/sense_wires.sp`
loads u (16.7 fF), y (12.5 fF) and n1 (7.5 fF) to VSS, every capacitor on each net in the column's
extraction, couplings lumped; both benches place it on their schematic column's sense, the loop
bench with u on the divider's side of its break. Phase margin (deg) and unity-gain frequency:

| point | before | with the inner wiring |
|---|---|---|
| fs_cold, -40 C | 66.07 (0.288 GHz) | 61.95 (0.222 GHz) |
| tt, -40 C | 89.58 (0.289 GHz) | 83.09 (0.227 GHz) |
| tt, 27 C | 76.59 (0.273 GHz) | 73.51 (0.210 GHz) |
| tt, 125 C | 88.21 (0.182 GHz) | 86.39 (0.141 GHz) |

The tracking figures above include the inner wiring.

**A stopped clock leaves every divider on (R24).** `benches/standby.sp` (typed out by
`benches/gen_benches.py`) runs the whole macro (`cells/nailrf_split.sp` with the straps of
`cells/nailrf_wires.sp`, the extracted column) with CLK held low and every input at 0 from power-up,
every cell, register and dout latch from `.ic`, and averages the supply current from 300 to 400 ns;
standby_drift_pct, its change from the 100 ns before, stayed under 0.01 %. One macro run takes
under a minute. No row reads it: the figures are for the datasheet.

| point | macro uA | a column uA | other blocks uA | macro mW |
|---|---|---|---|---|
| tt, 27 C | 204.5 | 12.78 | 0.05 | 0.368 |
| tt, 125 C | 156.7 | 9.45 | 5.5 | 0.282 |
| sf_hot (1.98 V, 125 C) | 206.5 | 12.75 | 2.4 | 0.409 |
| ff, 1.98 V, 125 C | 273.2 | 14.06 | 48.3 | 0.541 |

The columns' share is the dividers' precharge current; the other blocks only leak, most at ff,
125 C (21.6 uA in the row drivers). The first run failed with ".ic syntax error": the `.ic` line
named a register's Q, which is a port of dff and not one of its nodes. The latches are now set on
their inner nodes (a dff's S1 and SFB, a dout's QB and XB) and Q's pin.

**Still open after these repairs.** R21 (the phase-order rows on a stand-in) is untouched. The
same phases run at ff_cold gives gap_seb_prexb_ps 137.3 ps against the 150 ps of the row
phase_steps_rise_seb_prexb (192.1 and 183.1 ps for the other CLK-rise steps, SE_B's load 114.6
fF); ctrl and the phases bench's step measurement are as on main. The model bench takes V_PRE
from the margin deck and was not rerun with ctrl's phases. The datasheet does not state the
standby current or the cycles after power-up. These places in the project's documents still call MN12 and MN6 alike or matched: in this file,
the MN12 item under "How the divider works now" ("Like MN6 ... the trip asks MP3 for a fixed
fraction of the divider current"), "Kept: MN6 as two 0.42/2 in series, the same devices as MN12,
drawn beside it", and "MN12 and MN6 are now the same devices drawn side by side"; the review table's
row F5 ("partly closed"); the datasheet's layout section places them side by side only.

## The periphery drawn at the array's pitch

The netlist is now cut as the floorplan draws it. `rowdrv` is one row's read and write NAND3 with
their wordline drivers, `predec` the address complements and 2-to-4 predecoders of one port
(typed out by `cells/gen_predec.py`), `din` a data register with its write driver, and `dout` the
output stage. `cells/gen_nailrf.py` types the top out of them and places every block in one
group of the power split; it stops on a block in no group or on a literal supply. The straps
between blocks (CLK, WDEN and PREW_B up to the din row 38 fF, REN and WEN to the row strip 11 fF,
each P line 22 fF, X's lane 6 fF, the phase lines' 4 fF from ctrl, RBL-to-RBL coupling) are in
`cells/nailrf_wires.sp`, which the benches place beside the macro, so `cells/nailrf.sp` holds
devices only. ctrl lost its own line-wire capacitors with this. The pattern at tt on the re-cut
netlist, before anything else was drawn, read 0 bits wrong (pattern bench at d54d7db).

Each block is a Magic script under `layout/` and is listed with its layout in
`signoff/nailrf.toml`. Each has its own configuration with one row on the block alone:

| block | tile (um) | area (um2) | wiring (fF) | row | figure | budget | signoff run |
|---|---|---|---|---|---|---|---|
| rowdrv | 20.015 x 3.08 | 73.7 | 24.6 | RSELB to far-end RWL on 16 extracted columns, ss_hot | 0.132 ns | 0.15 ns | 2 min 44 s |
| predec | 23.285 x 6.16 | 156.0 | 54.6 | address to P line, 22 fF and 4 row drivers, ss_hot | 0.461 ns | 0.5 ns | 13 s |
| din | 5.00 x 31.05 | 155.3 | 64.6 | WDEN to the write line at 10% on an extracted column, fs_cold | 0.281 ns | 0.4 ns | 12 s |
| dout | 5.00 x 18.86 | 94.3 | 32.5 | X to Q, MN9's stand-in on the column's y, ss_hot | 0.160 ns | 0.2 ns | 8 s |

The areas are the bounding boxes that signoff reports, implants and rails past the shared edges
included. The rowdrv configuration also extracts the column for its load, which is most of its
run time.

**Gate ends of mirrored rows too close.** Seen: predec's first DRC had 18 poly.2 errors where its
two rows meet; rowdrv passed alone with the same fault, because a lone tile never meets its
mirrored neighbour. Cause: diffusions 0.14 um from the row edge put the 0.13 um gate ends of the
two rows 0.02 um apart. Fix: diffusions 0.235 um from each edge; the NAND3 NMOS went from 1.26
to 1.12 um (the widest under a 0.84 PMOS in the 3.08 um row) and the driver NMOS to four 0.5 um
fingers. RSELB to RWL went from 0.122 to 0.132 ns. Run: `signoff run signoff/predec.toml`, and a
scratch GDS of four rows, mirrored in turn, beside the column.

**dout's first LVS.** Seen: "port X lacks 1 nfet gate, LAT has 1 more". Cause: a tied gate joined
the row below first, so the X inverter's NMOS took the keeper's LAT gate. Fix: a tie joins the
row that its row faces. Run: `signoff run signoff/dout.toml`.

**The drawn dout is slower.** Seen: X to Q 0.160 ns at ss_hot against 0.114 ns for the schematic,
and the macro's access at ss_hot, 125 C 1.433 ns against 1.356 ns with dout as a schematic.
Cause: X's and Q's wiring in the tile, about 4 fF each. X's users sit under X's pin and Q's keeper
at the foot (0.192 ns before that). The access row (2.0 ns) holds; the stretch row is missed by
more.

**The drawn din's register is slow.** Seen: CLK to DQ 0.54 ns at tt and 0.63 to 0.67 ns at
fs_cold, against 0.18 to 0.22 ns on the schematic. Cause: the register's CK and CKB carry 8 to
10 fF of wire against about 4 fF of gate, because the tile routes every net on its own met3 track
in a 31 um column. Writes still work: WDEN rises about 1.1 ns after CLK, and the write bench,
now on the drawn din with its register clocked, gives 0.186 to 0.311 ns from WWL to the flipped
cell (tt, fs_cold, ss_hot). Not fixed: a packed register (10 to 15 um) with local clock wiring.
The inreg bench, which sets the macro's setup and hold, still uses the dff schematic.

**SE_B ahead of MP4's turn-on by 7.6 ps at ff_cold.** Seen: the macro's read bench, which now
times SE_B's rise at 90% against PRE_B's fall through VDD - |Vtp| of a copy of MP4, gave 7.6 ps at
ff_cold, -40 C against 50 ps (the phases bench's 50% point gave 58 ps). Cause: after a read of 1,
n1 sits at VDD, so MP4 turns on when PRE_B is only about 20% down. Fix: PRE_B and PREX_B fall two
chain stages later (TOFF2B from D18). Run: read at ff_cold, -40 C: 93.6 ps; 93.6 to 326 ps at
every corner and both temperature ends.

**The CLK-rise steps around PREX_B moved at ff_cold.** Seen: with the blocks as schematics, SE_B
to PREX_B fell to 136.5 ps against the row's 150 ps (152.1 ps in the CI run at cc0a0b1), because
PREX_B lost ctrl's 12.8 fF line capacitor. Trials on the phases bench then lengthened TPXO's PMOS
(L=0.34 to 0.36), widened SE_B's NMOS pair to 8.0 and put the TEND segment at L=0.24. Cause of a
wrong turn: signoff hands a command bench its own cell's netlist only, so those phases runs had
the rowdrv, predec, din and dout schematics. With their extractions (`make layout` now writes
them with `signoff extract`, and the command benches read them), PREX_B's line in the drawn douts
is heavier: SE_B to PREX_B 191.0 ps and PREX_B to REN 134.1 ps. Fix: PREX_B's driver 5.0/2.5 and
TPXO's PMOS back at L=0.3, with SE_B's NMOS pair at 8.0 and TEND's segment at L=0.24 kept: 161.7
and 163.5 ps at ff_cold (phases bench on the extracted blocks). The phases runs of this section
before that fix, and the CLK to RWL attempts below, were on the schematic blocks.

**CLK to RWL over its 1.5 ns budget at ss_hot.** Seen: 1.554 ns at ss_hot, 125 C with the re-cut
schematics, 1.614 and 1.591 ns at -40 and 125 C with every periphery block drawn (the review
measured 1.54 ns before). Attempts, each on the phases bench at ss_hot unless named: (1) REN's
NAND4 NMOS 2.5 to 3.5 and its driver 6/3 to 8/4: 1.515 to 1.483 ns, kept, with the NAND4's C0
PMOS at 2.0 so that REN still falls ahead of LAT; (2) the row driver's NAND3 NMOS 1.26 to 1.68
and RWL PMOS 5 to 6: a further 25 ps, but the NMOS does not fit the 3.08 um row (1.12 is the
widest), so not kept; (3) REN without the replica's term: 13 ps sooner, which shows that REN
waits for the chain's TEND, not for RDONE. The chain's CLK-rise steps are bound by 150 ps at
ff_cold and run 2.1 times slower at ss_hot, so the budget needs a ctrl whose steps track less
across corners. The row stays in `signoff/pending`. The address slack (REN against the last
deselected P line) is 275 to 541 ps at every corner, so the replica is not what holds REN.

**Read bench, every corner at both temperature ends, every periphery block drawn** (read bench
at 4fbc234):

| corner | access ns | CLK to RWL ns | address slack ps | SE_B ahead of MP4 ps | swing V |
|---|---|---|---|---|---|
| tt -40 / 125 C | 0.876 / 0.903 | 1.078 / 1.153 | 370 / 424 | 198 / 204 | 0.765 / 0.712 |
| ss_hot | 1.176 / 1.433 | 1.614 / 1.591 | 541 / 531 | 285 / 326 | 0.540 / 0.638 |
| ff_cold | 0.589 / 0.593 | 0.779 / 0.887 | 275 / 335 | 94 / 106 | 0.788 / 0.777 |
| fs_cold | 1.212 / 1.142 | 1.310 / 1.378 | 430 / 457 | 256 / 253 | 0.659 / 0.605 |
| sf_hot | 0.677 / 0.745 | 0.929 / 1.018 | 329 / 381 | 109 / 142 | 0.806 / 0.798 |

The wordline is one node in the capacitance-only extraction, so its far end is the driver's.
The phases bench stays for what the read bench does not cycle through: write and idle cycles, the
all-bit address steps and the CLK-rise steps.

The din and dout scripts place the kit's devices from a table of rows and give each net one met3
track in each channel between rows, with risers in met4. They are longer than the column's
script (about 560 lines each) and the tracks are assigned by the script, not drawn one by one.

**A model run was killed in CI.** Seen: the first CI run of this step (clean clone of d6d6b22)
ended SIGNOFF FAIL with the model bench's macro read killed (-9) at two corners. Cause: six jobs
at once, and the model bench ran three decks, one of them the whole macro, about 5.5 GB. Fix: the
model bench runs two decks at once and the Makefile gives signoff one job per 4.5 GB available (5
on this machine). The CI run at 1e0058c took 44 min 45 s and ended SIGNOFF OPEN on nailrf.toml
(power 1.151 mW and CLK to RWL 1.602 ns pending), SIGNOFF PASS on the five block configurations.

## The timing view against the drawn din

**The SDC held the dff schematic's setup and hold.** Seen: `flow/macro_timing.sdc` gave 0.042 ns
setup and hold at every input and 0.800 ns for the earliest CLK-to-Q. The inreg bench still timed
the sixteen data registers as the dff schematic after din was drawn, it ran at each corner's own
temperature only, and the earliest CLK-to-Q came from read runs at 4fbc234, before ctrl's PREX_B
driver changed (1b80d37). No row compared the SDC with the macro as built, so CI stayed green.
Fix: the inreg bench takes the drawn din for all sixteen data registers, with the CLK, WDEN and
PREW_B straps of `cells/nailrf_wires.sp`, and runs at -40 and 125 C. The read bench loads each Q
with a kit sky130_fd_sc_hd__dfxtp_1 D pin (clocked through its own 50 ohm) plus 5 fF, in place of
a 6.7 fF capacitor. Three rows of `signoff/nailrf.toml` (`input_setup`, `input_hold`,
`clk_to_q_min`) hold the figures to the SDC's, at every corner and both temperature ends, and
`tests/test_flow_macro_timing.py` fails when a row's bound and the SDC differ. The circuit did
not change.

With the SDC's old figures as bounds, the rows failed (read bench at c773473, inreg bench at
86345f2, every corner at -40 and 125 C; the inreg bench at 79a5217 gives the same figures within
0.01 ps):

| row | old bound | worst figure |
|---|---|---|
| input_setup | 0.042 ns | 0.118 ns (ss_hot, -40 C; D1, data falling) |
| input_hold | 0.042 ns | 0.136 ns (fs_cold, -40 C; D3, data falling) |
| clk_to_q_min | 0.800 ns | 0.793 ns (ff_cold, -40 C) |

The same runs, through `flow/macro_timing.py`, give the committed SDC (d1e4efe): setup 0.119 ns,
hold 0.137 ns, CLK to Q 0.793 to 3.028 ns. The inreg runs, setup and hold at the pins and the
din's settled clock-to-Q (CLK 50 % to DQ 50 %, worst of D rising and falling):

| corner | setup, -40 / 125 C (ns) | hold, -40 / 125 C (ns) | din clock-to-Q, -40 / 125 C (ns) |
|---|---|---|---|
| tt | 0.062 / 0.044 | 0.084 / 0.092 | 0.549 / 0.541 |
| ss_hot | 0.118 / 0.083 | 0.135 / 0.131 | 0.901 / 0.818 |
| ff_cold | 0.042 / 0.028 | 0.065 / 0.076 | 0.369 / 0.386 |
| fs_cold | 0.089 / 0.070 | 0.136 / 0.131 | 0.670 / 0.666 |
| sf_hot | 0.040 / 0.030 | 0.058 / 0.071 | 0.472 / 0.461 |

The din registers set every worst figure. The dff registers on the address lines need at most
0.047 ns setup and 0.039 ns hold (ss_hot and fs_cold, -40 C). ss_hot is worse cold than hot for
setup (0.118 against 0.083 ns), which the old bench, at 125 C alone there, did not see.

The self-test's flow on the new SDC (`make flow` and the flow bench at d1e4efe): worst setup slack
3.121 ns (ss, -40 C, a path from Q), worst hold slack 0.152 ns (ff, -40 C); into the macro 5.350
ns setup and 0.255 ns hold, from Q 3.121 ns and 0.910 ns; 0 violations after routing; 457 cells
without fill, 3525 um2.

**The inreg bench's run time.** The rows put ten inreg runs into CI. The bench ran 23 transients
of 10.5 ns at 5 ps steps, about 13 minutes at tt. It now searches hold on RA2, RA3, D2 and D3 in
the same transients as setup on RA0, RA1, D0 and D1 (13 transients), at 10 ps steps with KLU and
device bypass. Trials on that deck at ss_hot and fs_cold, -40 C: a 100 ps or 50 ps largest step
with trtol=1 cut a run by a third but moved the hold by one bisection step (1.6 ps); with
reltol=1e-4 added, both figures agreed with 10 ps steps within 0.02 ps but took as long. 10 ps
steps were kept. In the CI run on a clean clone of 1d88801 (this machine, 110 min 26 s in all,
SIGNOFF OPEN on nailrf.toml with power and CLK to RWL pending, 41 of 43 rows and 5 of 5 faults)
the ten inreg runs took 42 minutes of run time together and ended last, 6 minutes after the rest
of the rows. Each transient's time is spent at the 10 ps steps, so the run was cut from 10.5 to
6.5 ns (79a5217): the edge under test moved from 6 to 4 ns and Q is checked 2.4 ns after it. The
ten runs, eight at a time, took 33 minutes together and gave every figure within 0.01 ps of the
longer runs.
