nailrf design review table
==========================

One row per review finding. Figures come from the CI run that the README names (``.ci/run`` on a
clean clone, ``signoff run`` whole on each configuration), unless the row names another run. The
read column is the extracted layout there; the other blocks are schematics with estimated wire
loads. Runs outside CI are ``signoff sim signoff/nailrf.toml BENCH --corner C`` and are described
in ``doc/design-notes.md``. A row is closed when a run shows the failing case gone, covered when a
test or row would fail on it but it never failed, and open otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 18 20 7 20 18 13

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - divider dead at ss, 1.62 V, -40 C
     - a transmission-gate divider passes 55 nA; Vpre never settles in 5 ns
     - serious
     - PMOS strings in an n-well on RBL (hot), MN5 (cold), NMOS bottom leg behind MN13
     - rows margin and startup, both temperature ends
     - closed: margin 97.6 mV, start-up 4.75 ns worst
   * - R2
     - hand-over at CLK rise unordered
     - SE_B falls while PRE_B is low; n1's charge trips y
     - serious
     - phases 150 ps apart; MN7 holds y while MP7 opens
     - handover bench, SE_B -100 to +300 ps against PRE_B, sf_hot and ff_cold (outside CI)
     - closed: y 0.48 V at most, no read error
   * - R3
     - y not reset after a read of 1
     - the next read of 0 returns 1
     - serious
     - MN7 resets y in precharge
     - handover bench, fs_cold and ss_hot, -40 C (outside CI); rows function_*
     - closed
   * - R4
     - swing above 0.9 V at 1.98 V
     - RVG released late, from X
     - serious
     - release from the local inverter of y; stored 1s load RBL
     - row swing, both backgrounds
     - closed: 0.819 V worst (sf_hot, 125 C)
   * - R5
     - coupling into a floating RBL
     - a full-swing write line beside RBL while a 0 is read
     - serious
     - track order VSS, WBL, RVG, RBL, VDD, WBLB
     - rows write_coupling (27 mV), write_coupling_read; fault wbl_beside_rbl
     - closed: 11.0 mV worst; fault caught (178 mV)
   * - R6
     - WDEN and LAT race the input registers
     - a line pulled low before D settles; Q lost in a write cycle
     - serious
     - WDEN and LAT wait for the replica; LAT opens in read cycles only
     - rows function_*, q_holds
     - closed: 0 bits wrong, q_hold_errors 0
   * - R7
     - start-up bench that cannot fail
     - a settle measured inside one phase
     - serious
     - PRE held 40 ns; settle to 10 mV of the 40 ns level, last crossing
     - row startup; tests/test_startup_measure.py (a settle at 6 ns reads 6.0)
     - closed: 4.75 ns worst
   * - R8
     - read bench picks the easy bits
     - access taken on any Q edge or on the first cycle after ``.ic``
     - serious
     - access only on a 1 after 0, near and far rows, others storing 1
     - row access; tests/test_read_measure.py
     - closed: 1.307 ns worst
   * - R9
     - CI over its time aim
     - the macro pattern at every corner with faults and mismatch
     - serious
     - short column benches; faults aimed at short benches; runs bounded by memory
     - ``.ci/run`` prints its wall time
     - open: 38 min 52 s against the 30 min aim
   * - R10
     - self-test to macro paths untimed
     - the flow closes only the self-test's own paths
     - serious
     - the SDC carries the macro's setup, hold and clock-to-Q
     - rows logic_setup, logic_hold; ``make macro-timing``
     - closed: setup 3.315 ns, hold 0.154 ns
   * - R11
     - bitline leakage at 125 C
     - claimed 30 nA a cell; measured 74 to 110 pA
     - minor
     - none at 5 ns; the datasheet states the longest CLK high
     - rows hold_125c, clk_high_hold; tests/test_hold_measure.py
     - closed: 0 flips; Q held the whole 2 us run
   * - S1
     - a write into a wrong row unseen
     - an i/i+8 decoder alias; a glitching WWL0 or WWL15
     - serious
     - pattern writes row i while reading row i-1; stray wordlines counted
     - rows function_*, no_stray_wordline, no_missed_wordline
     - closed: 0
   * - S2
     - CLK-high limit from RBL droop alone
     - Q flips before RBL droops by the margin
     - serious
     - holdlong holds CLK high until the latch input flips
     - row clk_high_hold (1000 ns)
     - closed: 1999 ns
   * - R12
     - swing on the easiest background
     - ff_cold, -40 C: 0.989 V with the others storing 0
     - serious
     - swing over both backgrounds
     - row swing; colread
     - closed: 0.819 V worst
   * - R13
     - a 5 uA divider fails start-up
     - start-up 8.2 ns; a 0 reads as 1 at ss, 1.62 V, -40 C
     - serious
     - divider current set by start-up
     - rows startup, loop_stability
     - closed: 4.75 ns, 66.1 deg worst
   * - R14
     - a layout fault that nothing catches
     - unlabelled nets; RBL beside WBL hidden by margin
     - serious
     - probed nets labelled; coupling judged on its own budget
     - fault wbl_beside_rbl
     - closed: caught
   * - R15
     - schematic benches lose wire loads
     - loop and tracking on a bare schematic column
     - serious
     - ``cells/column_wires.sp`` beside the schematic column
     - rows tracking, loop_stability; tests/test_tracking.py, tests/test_loop.py
     - closed: loads from the extraction at 3d46ec7
   * - C1
     - divider top leg saturated
     - MP5 at L=0.25: margin 106 to 495 mV, tracking 0.036
     - serious
     - short strings in triode, MN5, trip sink MN12
     - rows tracking, margin
     - closed: tracking 0.959
   * - C2
     - hand-over move left out of the margin
     - RBL moves -88 mV after precharge ends (fs_cold, -40 C)
     - serious
     - margin is the lowest RBL to 20 ns after RWL rises
     - row margin; tests/test_margin_measure.py
     - closed
   * - C3
     - margin ramp too short
     - no trip found at fs_cold, -40 C
     - serious
     - 62 ns ramp; no trip prints no figure
     - row margin, 40 draws
     - closed
   * - C4
     - divider current over budget
     - 13 to 33 uA a column, 0.25 mW
     - moderate
     - MN6 as two 0.42/2 behind MN13, bounded by start-up
     - row power
     - closed: 0.866 mW
   * - M1
     - earliest Q change unmeasured
     - a read moves Q as LAT opens, before any bitline falls
     - serious
     - the read bench prints the earliest Q edge; ``make macro-timing`` takes it
     - row logic_hold; tests/test_flow_macro_timing.py
     - closed: 0.715 ns measured (ff_cold, -40 C)
   * - M2
     - model hold from the wrong condition
     - negative leakage at ss_hot; no droop predicted
     - moderate
     - hold terms measured in the hold condition
     - model bench, droop beside the hold bench's
     - closed: within 3 %
   * - M3
     - phase lines loaded beyond their drivers
     - PRE_B 165 fF against 32 fF sized
     - minor
     - ctrl resized on the extracted loads (F1)
     - rows phase_steps_*, phase_order_*
     - closed
   * - M4
     - unknown read passed as good
     - an X bit matched by vector equality
     - serious
     - an unknown bit fails
     - row logic_bench, case unknown_read
     - closed
   * - M5
     - margin taken before the hand-over
     - a held 0 steps down 1.4 to 14.5 mV at 125 C
     - minor
     - lowest RBL to 20 ns after RWL rises (F4)
     - row margin
     - closed
   * - F1
     - CLK-fall order inverted by the drawn loads
     - SE_B 362 ps after PREX_B at tt; X precharge fights MN9
     - serious
     - SE_B from one 8 um PMOS ahead of PRE_B and PREX_B
     - rows phase_order_fall_*, phase_steps_*
     - closed: 58.0 ps and 152.1 ps worst
   * - F2
     - RBL carries a long riser
     - 46 fF of RBL wiring, 0.22 ns at ss_hot, 125 C
     - serious
     - sense redrawn compact
     - ``signoff extract signoff/column.toml column``; row access
     - partly closed: 37.5 fF against the 25 fF aim
   * - F3
     - MN6 switches a large gate beside u
     - hand-over -112 to +49 mV
     - moderate
     - MN6 behind the short switch MN13; CP_u removed
     - row margin, margin_sf_low_supply_cold
     - closed: 100.9 mV at sf, 1.62 V, -40 C
   * - F4
     - margin before the hand-over settles
     - 82.7 against 80.9 mV settled at sf, 1.62 V, -40 C
     - moderate
     - the settled definition
     - row margin; tests/test_margin_measure.py
     - closed
   * - F5
     - matching as drawn
     - MN12 and MN6 67 um apart; MP3 with one dummy
     - moderate
     - side by side on one VSS bar; MP3 between dummies
     - tracking; the drawing
     - partly closed: MN6 and MN12 not unit-matched, nor biased alike (R23)
   * - C5
     - tracking against the wrong quantity
     - Pearson(Vpre, Vtrip) printed for a threshold row
     - minor
     - correlation with VDD - abs(Vth) of MP3
     - row tracking; tests/test_tracking.py
     - closed: 0.959
   * - R16
     - gating one input leaves the line switching
     - SE_B and PREX_B switch in idle cycles
     - serious
     - REQ and WEQ gate one term that holds both edges
     - row phase_gating
     - closed: 0
   * - R17
     - a skipped precharge loses margin
     - 60 to 72 mV at sf, 1.62 V, -40 C
     - serious
     - every column precharged every cycle
     - rows margin
     - closed
   * - R18
     - switch width trims the margin
     - about 15 mV per um at sf, 1.62 V, -40 C
     - moderate
     - MN13 W=1
     - rows margin, margin_sf_low_supply_cold
     - closed
   * - R19
     - power aim not reached; ctrl sized early
     - 0.86 to 0.98 mW part by part
     - moderate
     - less divider current once compact; ctrl on the final loads
     - row power
     - closed: 0.866 mW
   * - F6
     - Q returns to zero on every read
     - LAT opens while X is precharged: a held 1 falls to 0 for about 1.1 ns (tt)
     - moderate
     - none in the circuit (a domino read behind a transparent latch knows a 0 only by time);
       the datasheet states Q invalid between the earliest and latest CLK to Q
     - read bench prints the earliest Q edge; ``make macro-timing``
     - closed: stated
   * - M6
     - the flow's slow corner is not the slowest
     - ss_n40C_1v60 8 to 19 % slower than ss_100C_1v60 at 1.60 V
     - moderate
     - setup at both ss 1.60 V temperatures, hold at both ff 1.95 V
     - rows logic_setup, logic_hold; tests/test_flow.py
     - closed: ss -40 C sets setup (3.315 ns), ff -40 C hold (0.154 ns)
   * - M7
     - model agreement tests little of the equation
     - T_SENSE measured on nearly the macro's own path; a factor of 2 in C_BL moves 20 %
     - moderate
     - T_SENSE and T_DOUT from their own block decks
     - row model_agreement; tests/test_model.py
     - closed: 3.52 % worst; a factor of 2 in C_BL gives 12.4 to 22.6 %, caught at ss_hot and fs_cold only
   * - M8
     - measurement code without tests
     - startup, hold, phases, write, column_read
     - moderate
     - known-answer, both-order and missing-input tests; write bounded to its phase
     - tests/test_*_measure.py
     - closed
   * - P1
     - the tracking read loses to a domino read at N=16
     - 1232 against 984 ps RWL to X at ss, 1.62 V, 125 C
     - moderate
     - one-stage dout; MP3 W=6, MP7 W=4, MN11 W=1
     - rows access, access_stretch
     - open: 1.307 ns against the 1.2 ns stretch row (2.0 ns row met)
   * - R20
     - loop and tracking leave out the sense's inner-node wiring
     - u, y and n1 drawn but not ports; loop 71.4 to 67.1 deg with them loaded (fs_cold, -40 C)
     - moderate
     - ``cells/sense_wires.sp`` loads u, y and n1 (16.7, 12.5, 7.5 fF to VSS, the extraction's
       capacitors lumped) in both benches; loop with u on the divider's side of the break
     - rows loop_stability, tracking; loop at fs_cold, -40 C and tt, tracking at tt (design notes)
     - closed: 66.07 to 61.95 deg at fs_cold, -40 C (tt 73.51 to 86.39 deg); correlation 0.9598
   * - R21
     - phase-order rows judged on a stand-in
     - SE_B 90 % ahead of PRE_B 50 % at ff_cold, with MP4 on at about 75 % of PRE_B's fall
     - serious
     - the macro's read bench times SE_B at 90 % against PRE_B through VDD - abs(Vtp) of a copy of
       MP4 (7.6 ps at ff_cold, -40 C at first); PRE_B and PREX_B now fall two chain stages later
     - row fall_order_mp4 (read bench, every corner, -40 and 125 C); phases rows kept
     - closed: 93.6 ps worst (ff_cold, -40 C), read bench at 4fbc234
   * - R22
     - margin bench precharges for an ideal 4.5 ns
     - ctrl leaves 3.3 ns at ss_hot; -3.8 to +5.6 mV
     - minor
     - margin drives the phases from ctrl on the column's line loads, word lines from REN; tracking
       runs that deck and takes its margin from the settled level; the model bench not rerun
     - rows margin, margin_sf_low_supply_cold, tracking; margin at tt, ss_hot, fs_cold 125 C and
       sf 1.62 V -40 C (design notes)
     - closed: 3.26 ns window at ss_hot, 125 C; margin 101.8 mV worst (fs_cold, 125 C),
       -12.6 to +15.1 mV against the ideal phases; the datasheet asks for two cycles after power-up
   * - R23
     - MN12 and MN6 called matched but not biased or drawn as a pair
     - MN13 cascodes MN6, MN12's drain is y; no common centroid
     - moderate
     - margin prints the divider current and MN12's and MN8's at the trip; the matching claim
       dropped from the sense's netlist and layout comments (see F5); no bias or layout change
     - row margin's bench (i_div_ua, i_trip_ua); tests/test_margin_measure.py
     - closed: claim dropped; trip 8.0 to 16.3 uA against a divider of 6.0 to 16.7 uA, MN8 half
       or more of it hot; the pair itself stays unmatched
   * - R24
     - a stopped clock leaves every divider on
     - CLK stopped low: 9.5 to 14.4 uA a column with PRE high
     - moderate
     - ``benches/standby.sp`` (bench standby, no row): the whole macro, CLK low, every latch from
       ``.ic``, averaged after 300 ns; the standby input is planned with the macro drawn whole
     - standby at tt and sf_hot (design notes); tests/test_standby_measure.py
     - open: measured and in the datasheet (204.5 uA at tt, 27 C; 206.5 uA at sf_hot); no
       standby input yet
   * - T1
     - ``benches/phases.py`` accepts a late or never-falling wordline
     - RWL 4.6 ns late still gives t_clk_rwl_ns 1.00
     - moderate
     - an addressed wordline must rise before CLK fall and fall after it in its cycle, or it
       counts in missed_wl and sets no timing figure
     - row no_missed_wordline; tests/test_phases_measure.py
     - covered
   * - T2
     - the power split cannot fail its sum
     - a block on a literal VDD drops out of the split silently
     - moderate
     - the generator refuses a block outside the split's groups and a literal supply (d54d7db);
       the sum still equals the total by construction
     - tests/test_gen_nailrf.py
     - covered
   * - T3
     - no-figure tests pass when the deck crashes
     - a crash prints no figure, as a missing crossing does
     - moderate
     - each asserts the deck's own no-figure line, or that ngspice ran the transient and reported
       the named measure failed; the phases command's own message
     - tests/test_*_measure.py, tests/spicerun.py
     - covered
   * - T4
     - mn5_short's comment named the wrong row, caught by 0.6 mV
     - the fault's margin at sf, 1.62 V, -40 C just under 80 mV
     - minor
     - the comment names margin_sf_low_supply_cold and says what moves at tt and fs_cold
     - fault mn5_short
     - closed: 71.7 mV against 80 mV with ctrl's phases in the margin deck (105.1 mV clean; 63.5
       mV on the ideal phases); mn12_gate_off now aimed at the same row (-1.6 mV)
   * - D1
     - datasheet swapped the skew supplies and quoted stale timing
     - fs_cold stated at 1.98 V; setup, hold and CLK to Q from before ctrl changed
     - moderate
     - supplies corrected; the stretch row's reason in the README and signoff/pending; timing and
       ``flow/macro_timing.sdc`` from the runs of ``make macro-timing`` at 4fbc234, every
       periphery block drawn
     - ``doc/datasheet.md`` against the read and inreg runs at 4fbc234
     - closed: CLK to Q 0.800 to 3.024 ns; ctrl's PREX_B driver changed after (1b80d37)
   * - D2
     - margin figures read as taken at a static trip point
     - a slower RBL droop trips the sense higher than the margin bench's trip level
     - minor
     - the datasheet and README name the 12 mV/ns fall
     - ``doc/datasheet.md``, ``README.md``
     - closed
   * - D3
     - SDC timed the dff schematic, not the drawn din
     - hold 0.136 ns at fs_cold, -40 C, SDC 0.042
     - serious
     - inreg on the drawn din, both temperatures; rows bound by the SDC
     - rows input_setup, input_hold, clk_to_q_min
     - closed: SDC regenerated
   * - A1
     - plan: control lines longer than their drivers were sized for
     - P lines about 22 fF against 8 fF; CLK to RWL 1.54 ns
     - serious
     - straps in ``cells/nailrf_wires.sp`` (P lines 22 fF, the replica's too); REN's NAND4 and
       driver wider; ctrl not yet drawn or resized on extracted straps
     - rows clk_to_rwl, address_slack (read bench, every corner, -40 and 125 C)
     - open: address slack 275 ps or more; CLK to RWL 1.614 ns at ss_hot, -40 C against 1.5,
       pending with three attempts
   * - A2
     - plan: no free metal in the sense row for straps or X
     - met4 straps short the sense's risers
     - serious
     - dout takes X on met2 at x 4.80 on its top edge, in the sense's free met2 lane; din and dout
       leave met4 free only at x 0.19 and 4.51; the assembly is the next step
     - ``signoff/dout.toml``; the assembly's DRC when drawn
     - open: X's lane (6 fF) estimated in ``cells/nailrf_wires.sp``
   * - A3
     - plan: drawn blocks are not the netlist's blocks
     - LVS of a decoder split between tiles
     - serious
     - re-cut into rowdrv, predec, din and dout, each drawn and LVS clean; ``cells/nailrf.sp``
       holds devices only, the straps beside it in ``cells/nailrf_wires.sp``
     - ``signoff/rowdrv.toml``, ``predec.toml``, ``din.toml``, ``dout.toml``; the macro's benches
       on their extractions
     - closed for the leaves; the whole macro's LVS waits for its assembly
   * - A4
     - plan: a tt pattern on the whole macro sees no assembly effect at the worst points
     - strap coupling into RBL and u on edge columns, sf, 1.62 V, -40 C
     - serious
     - plan for the macro drawn whole; not built
     - none yet
     - open
   * - A5
     - plan: CI time would double
     - flat extraction and pattern, 60 to 90 min estimated
     - serious
     - four leaf configurations (about 3 min together); five jobs of 4.5 GB after a model run was
       killed at six; no flat run yet
     - ``.ci/run`` wall time
     - open for the assembly: 44 min 45 s at 1e0058c with every periphery block drawn
   * - A6
     - plan: the first standby proposal turned MP3 into a diode
     - SLEEP with PRE and PRE_B low: RBL 1.674 V at tt against 1.129 V
     - serious
     - plan for the macro drawn whole; not built
     - none yet
     - open
