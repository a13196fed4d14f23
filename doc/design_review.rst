nailrf design review table
==========================

Each finding of the design reviews, its failing case, its severity, the fix or the reason for none,
the test or run that covers it, and its state. R1 to R11 come from the review of the plan, S1 and S2
from the second reading of the plan, R12 to R15 and C1 to C4 from the review of the first cut, M1 to
M5 from the runs of the model, the self-test and its flow, F1 to F5 and T1 from the review of the
drawn macro, R16 to R19 from the review of the power and access change. "Open" means no run yet shows the finding
closed. Unless a row says otherwise, runs are ``signoff sim signoff/nailrf.toml BENCH --corner C``
with the column drawn and extracted (the macro configuration simulates its extraction) and the other
blocks as schematics with their estimated wire loads. The figures of each run are in
``doc/design-notes.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 20 20 8 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - divider and u path dead at ss, 1.62 V, -40 C
     - a transmission-gate divider conducts 55 nA there; the level does not settle in 5 ns
     - serious
     - NMOS bottom leg gated by PRE, top leg in an n-well on RBL, CC coupling u to RBL; the top leg
       is now narrow short strings (hot) with MN5 (cold)
     - margin and startup at ss_hot, -40 C and at ff, 1.62 V, 125 C (crossings); startup prints
       RBL at 5 ns and 40 ns; rows margin and startup at both temperature ends in CI
     - closed: margin 82.8 to 225 mV and start-up 1.45 to 4.48 ns at the crossings before the
       power step; 119.8 mV and 4.17 ns worst in the last CI run
   * - R2
     - hand-over at CLK rise unordered
     - SE_B falls while PRE_B is low, or n1's charge trips y: a false 1
     - serious
     - ordered phases 150 ps apart; MN7 holds y while MP7 opens (the capacitor on y was removed on
       the compact column)
     - handover bench, SE_B swept -100 to +300 ps against PRE_B at sf_hot and ff_cold, -40 and
       125 C
     - closed: y 0.48 V at most (ff_cold, 125 C, -100 ps), X down 24 mV at most, no read error
   * - R3
     - y not reset after a read of 1
     - the next read of 0 returns 1
     - serious
     - MN7 resets y in precharge
     - handover bench (a read of 0 after a read of 1, y, X and RVG at CLK rise) at fs_cold and
       ss_hot, -40 C
     - closed: y and RVG 0 V, X at VDD at CLK rise; the read of 0 returns 0
   * - R4
     - swing above 0.9 V at 1.98 V
     - a late release from X with C_VG about C_BL
     - serious
     - release from the local inverter of y; read stack swapped so stored 1s load RBL
     - read bench, both backgrounds, every corner at both temperature ends (row swing)
     - closed: 0.827 V worst (ff_cold, -40 C) in the last CI run
   * - R5
     - coupling into the floating RBL
     - a full-swing write line beside RBL in a cycle that reads a 0 from another row
     - serious
     - track order VSS, WBL, RVG, RBL, VDD, WBLB; coupling judged against a third of the margin
     - coupling bench on the extracted column, rows write_coupling (27 mV) and
       write_coupling_read, every corner at both temperature ends; the planted layout fault
       (a WBL strap beside RBL) is caught by it
     - closed: 6 to 8 mV
   * - R6
     - WDEN and LAT race the input registers
     - a line pulled low before D settles; LAT opening in a write cycle loses Q
     - serious
     - WDEN and LAT wait for the register and decoder replica; LAT opens in read cycles only
     - pattern at every corner; power's q_hold_errors at tt and ff_cold (row q_holds); the pattern
       at ff_cold with WBL and WBLB saved (a one-off run outside CI)
     - closed: 0 of 768 bits wrong at every corner; at ff_cold the undriven write line's lowest
       level is 1.42 V of 1.98 V, none stayed low; q_hold_errors 0
   * - R7
     - start-up bench that cannot fail
     - a settle measured inside one phase always settles
     - serious
     - PRE held 40 ns; settle to within 10 mV of the 40 ns level
     - startup bench, every corner at both temperature ends (row startup)
     - covered
   * - R8
     - read bench that picks the easy bits
     - access taken on any Q edge or on a first cycle after ``.ic``
     - serious
     - access only on a 1 after 0, near and far rows, other cells storing 1
     - read bench
     - covered
   * - R9
     - CI over its 30 minutes
     - the macro pattern at every corner with faults and mismatch
     - serious
     - short column benches; faults aimed at short benches; parallel runs bounded by memory
     - ``.ci/run`` prints its wall time
     - open: 37 min 35 s and 40 min 42 s on 8 cores in the two CI runs of the power step (38 min
       34 s before it, 29 min 17 s before the model bench and the flow), over the 30 minutes aimed at
   * - R10
     - self-test to macro paths untimed
     - the flow closes only the self-test's own paths
     - serious
     - the SDC carries the macro's setup, hold and clock-to-Q
     - flow bench (rows logic_setup, logic_hold, logic_route), which reports the paths into and
       out of the macro apart; bist_reset toggles TEST_EN around and after reset; the bist bench's
       mode_change case checks RE = WE = 0 in the change-over cycle
     - closed: macro setup 0.041 ns, hold 0.042 ns, CLK to Q 0.706 to 3.319 ns in
       ``flow/macro_timing.sdc``; slack into the macro 5.661 / 0.351 ns (setup slow / hold fast),
       out of it 3.263 / 0.843 ns; unknown_outputs 0
   * - R11
     - bitline leakage at 125 C
     - claimed 30 nA a cell; measured 74 to 110 pA
     - minor (downgraded)
     - none needed at 5 ns; the datasheet states the longest CLK-high time
     - hold at 125 C at every corner (row hold_125c); holdlong (row clk_high_hold)
     - covered
   * - S1
     - the pattern cannot see a write that also lands in a wrong row
     - an i/i+8 write-decoder alias; a glitching WWL0 or WWL15
     - serious
     - pattern reads row i while writing the inverse to row i-1; the phases bench counts stray
       wordlines
     - pattern (768 bits); rows no_stray_wordline and no_missed_wordline
     - fixed
   * - S2
     - longest CLK-high time taken from RBL droop while y can fail first
     - Q flips before RBL has drooped by the margin
     - serious
     - holdlong holds CLK high at 125 C until the latch input flips
     - row clk_high_hold (at least 1000 ns) at every corner
     - fixed
   * - R12
     - swing measured on the easiest background
     - colread at ff_cold, -40 C: 0.989 V with the other cells storing 0, 0.865 V storing 1
     - serious
     - swing over both backgrounds; access stays on the stored-1 background
     - read bench (bits 2, 3, 6, 7, .. on the stored-0 background) and colread (two columns)
     - closed: 0.827 V worst in the read bench (last CI run)
   * - R13
     - a 5 uA divider fails start-up and precharge at ss, 1.62 V, -40 C
     - start-up 8.2 ns; a stored 0 reads as 1
     - serious
     - divider current set by start-up (about 17 uA at tt); startup and loop_stability run at
       both temperature ends
     - rows startup and loop_stability
     - closed: start-up 4.17 ns worst on the extracted column (last CI run)
   * - R14
     - a layout fault that nothing can catch
     - unlabelled nets unreachable; RBL beside WBL hidden by a large margin
     - serious
     - every probed or set net labelled in the top cell (Q0..15, QB0..15, xsense_y, xsense_u);
       coupling judged against its own 27 mV budget
     - planted fault ``tests/faults/wbl_beside_rbl.patch``, caught by write_coupling
     - closed
   * - R15
     - schematic benches lose their wire loads when the column is drawn
     - loop and tracking judged on a column with neither estimates nor extraction
     - serious
     - ``cells/column_wires.sp`` beside the schematic column in loop and tracking; the extracted
       view replaces it elsewhere
     - loop and tracking decks instantiate column_wires (tests test_wire_loads_sit_beside_the_column
       and test_without_subckt_takes_out_only_that_cell)
     - closed
   * - C1
     - divider top leg saturated
     - MP5 at L=0.25 pinned RBL at its own threshold: margin 106 to 495 mV, tracking 0.036
     - serious
     - hot leg of narrow short strings in triode, cold leg MN5, trip sink MN12
     - tracking (0.971), margin at the ten points (119.8 to 225.7 mV), last CI run
     - closed
   * - C2
     - hand-over move left out of the margin
     - RBL moves -88 mV (fs_cold, -40 C) after the end of precharge
     - serious
     - margin is the lower of RBL at the end of precharge and at RWL 50% of a read of 0
     - margin bench
     - closed
   * - C3
     - margin bench ramp too short
     - no trip at fs_cold, -40 C was the ramp's range, not the circuit; later no trip at tt,
       -40 C on the extracted column
     - serious
     - the 1.2 uA ramp runs 62 ns; a corner or draw with no trip prints no figure and fails
     - margin bench, every corner and 40 draws
     - closed
   * - C4
     - divider current over its 5 uA budget
     - 13 to 33 uA a column, about 0.25 mW of the power
     - moderate
     - once the sense was compact, MN6 as two 0.42/2: 12.8 uA at tt, 27 C, bounded by start-up
       (R13, R19)
     - power at tt (row power) and its split; startup
     - closed: power 0.852 mW at tt in the last CI run
   * - M1
     - earliest Q change unmeasured
     - a read of 0 after a read of 1 moves Q as LAT opens, 0.78 ns before any discharging read's Q
       (ff_cold, -40 C); a hold constraint on Q from the read bench alone would be false
     - serious
     - the SDC's earliest CLK to Q is the least CLK-to-RWL time (0.706 ns), not a read's access
     - ``flow/macro_timing.py`` and its tests; flow bench (hold out of the macro)
     - closed: hold slack on Q 0.843 ns at the fast corner
   * - M2
     - model hold from the wrong condition
     - the model's leakage, taken with every word line low and y reset, was negative at ss_hot and
       sf_hot, so the model predicted no droop where the hold bench drooped 126 mV/us
     - moderate
     - hold terms measured in the hold condition: the hand-over step, the cells' midpoint charge and
       three leakage terms
     - model bench, which prints its droop beside the hold bench's at 125 C
     - closed: within 3 % of the hold bench at every corner
   * - M3
     - phase lines loaded beyond their drivers' sizing
     - PRE_B carries 165 fF of columns against the 32 fF that ctrl was sized for (600 ps edge),
       PRE 138 fF and SE_B 118 fF against 48 fF; the read starts 5 to 8 mV higher and y trips
       20 ps later at tt
     - minor
     - ctrl resized on the loads measured on the extracted column (F1)
     - phases bench, loaded from the extraction's charge (rows phase_steps_*, phase_order_*)
     - closed: see F1
   * - M4
     - unknown read passed as good
     - a compare by vector equality takes an unknown Q bit as a match; FAIL stays low
     - serious
     - each bit good only on an exact match; an unknown bit fails
     - bist bench, case unknown_read; bist_reset with Q unknown throughout
     - closed: unknown_read reports row 14, bit 0
   * - M5
     - margin taken before the hand-over step
     - once PRE turns MN6 off, u equalises with RBL and a held 0 steps down 1.4 to 14.5 mV at
       125 C (holdlong's deck in the model bench); the margin bench takes Vpre at RWL 50%, before it
     - minor
     - the margin bench takes the lowest RBL to 20 ns after RWL rises (F4)
     - margin bench and its tests
     - closed: see F4
   * - F1
     - CLK-fall order inverted by the drawn loads
     - ctrl alone with the measured line loads at tt: SE_B reaches 50% 362 ps after PREX_B falls
       (0.87 ns rise), so dout's X precharge fights MN9 on every read of 1; PRE_B to SE_B 60 ps at
       ff_cold at CLK rise
     - serious
     - SE_B rises through one 8 um PMOS from TOFFB; PRE_B and PREX_B fall from a later tap
       (TOFF2B); drivers sized for the loads measured on the extracted column
     - phases, now a command bench that loads each line with 16 times the charge the extracted
       column, dout and wdrv take on its edges; rows phase_order_fall_seb_preb and
       phase_order_fall_seb_prexb (at least 50 ps) and phase_steps_* at every corner
     - closed: SE_B leads PRE_B by 81.7 ps and PREX_B by 132.9 ps at ff_cold, every CLK-rise step
       at least 159.6 ps; dout 0.067 mW against 0.187 mW in the power split
   * - F2
     - RBL carries the strings' well and an 87 um riser
     - 46 fF of RBL to the supplies, 0.22 ns at ss_hot, 125 C and 22 fC a read of 1
     - serious
     - sense redrawn compact: the strings in one n-well block at the top of the sense, RBL landing
       on it from the array
     - ``signoff extract signoff/column.toml column``; colread; power
     - partly closed: RBL wiring 74.5 to 37.0 fF, access 1.625 ns at ss_hot, 125 C (1.831 ns); the
       25 fF aim is not reached (the array's track alone is 15.9 fF)
   * - F3
     - MN6 switches 1.26 um2 of gate beside u
     - CP_u cannot return MN6's charge over temperature (hand-over -112 to +49 mV)
     - moderate
     - MN6 gated by VDD behind a 1/0.15 switch MN13 gated by PRE; CP_u removed
     - margin at every corner and margin_sf_low_supply_cold
     - closed: margin 119.8 to 225.7 mV settled at the ten points, 110.7 mV at sf, 1.62 V, -40 C
   * - F4
     - margin taken before the hand-over settles
     - u and RBL keep equalising about 10 ns after RWL rises; 82.7 against 80.9 mV settled at sf,
       1.62 V, -40 C on the third step's column
     - moderate
     - margin bench takes the lowest RBL to 20 ns after RWL rises (the locked definition)
     - margin bench and its tests (tests/test_margin_measure.py)
     - closed: the bench reads the settled level
   * - F5
     - matching as drawn
     - MN12 and MN6 67 um apart with different lengths, MP3 with a dummy on one side, string stages
       40 um apart
     - moderate
     - MN12 and MN6 side by side on one VSS bar in one orientation; MP3 between two dummies; the
       string stages in one block
     - tracking (schematic draws) and the drawing itself; no bench sees placement
     - partly closed: drawn as stated; MN6 (L=6) and MN12 (two L=2) are not unit-matched
   * - T1
     - tracking figure against the wrong quantity
     - the bench printed Pearson(Vpre, Vtrip) while the row asks for Vpre against the sense PMOS
       threshold
     - minor
     - ``correlation`` is Vpre against VDD - abs(Vth) of MP3 over the 40 draws;
       ``correlation_trip`` kept
     - tracking bench and tests/test_tracking.py
     - closed: 0.971 at tt (Pearson with the trip 0.950)
   * - R16
     - gating one input leaves the line switching
     - write-only or idle cycle: SE_B and PREX_B switched from TOFF one stage apart, n1 dumped on y
     - serious
     - REQ (WEQ for PREW_B) gates one term that holds both edges of each line
     - phases rows phase_gating (stray_switching) and phase_steps_rise_prewb_wden; power split
     - closed: stray_switching 0 at the five corners; ctrl 0.226 mW against 0.355 mW
   * - R17
     - skipping the precharge cannot keep the margin
     - a read of 0 after a skipped precharge at sf, 1.62 V, -40 C: 60 to 72 mV
     - serious
     - every column precharged in every cycle (PRE and PRE_B are not gated)
     - phases (PRE and PRE_B switch in every cycle); margin rows
     - closed: no saving counted from skipping the precharge
   * - R18
     - without CP_u the switch's width trims the margin
     - margin at sf, 1.62 V, -40 C moves about 15 mV per um of switch width
     - moderate
     - switch W=1, confirmed on the extracted column before the redraw: 84.8 mV at sf, 1.62 V,
       -40 C, 97.9 mV at fs_cold, 125 C, start-up 4.69 ns at ss_hot, -40 C
     - margin rows, margin_sf_low_supply_cold, startup
     - closed: W=1 kept; the margin rows are met with the final divider (above)
   * - R19
     - the moves do not reach the power aim; ctrl sized early slows the wordline
     - 0.86 to 0.98 mW part by part, the divider's 126 uA untouched; CLK to RWL 1.487 ns at ss_hot
     - moderate
     - divider current lowered (MN6 L=6, about half) once the sense is compact, bounded by
       start-up; ctrl sized on the final loads; phases loaded with measured charge
     - power and its split, startup, phases (t_clk_rwl_ns), CI wall time
     - closed: power 0.852 mW at tt (aim 0.85); divider 12.8 uA at tt, 27 C (17.6 uA); CLK to
       far-end RWL 1.492 ns at ss_hot

Departures from the plan, each with its measured reason in ``doc/design-notes.md``: the bitcell's
read stack is swapped (MN1, gate Q, on RBL; MN2, gate RWL, on RVG) so that stored 1s load RBL
instead of RVG, and its storage nodes are ports so that benches reach them on the schematic and
on the extracted column alike; the divider's top leg is four stages of eight 0.42/0.15 PMOS in
one n-well on RBL (hot) beside MN5 (cold), and its current is about 13 uA a column at tt, not 5 uA;
the divider's bottom leg is two 0.42/2 in series on VDD behind a short PRE-gated switch MN13, and
the sense adds MN12, a trip sink of the same two devices gated by y's inverter, so that the trip
asks MP3 for about the divider current. The capacitor on y of the plan (C_y at least 3 C_n1) is
left out: MN7 holds y while SE_B falls, so n1's charge lifts y by 0.30 V (0.48 V with SE_B 100 ps
early) at ff_cold, 125 C, and a lighter y releases RVG before the swing passes 0.9 V.
