# nailrf review table

Each finding of the plan's design review (R1 to R11) and each case of its second reading (S1, S2),
the test or run that covers it, and its state. "Open" means no run yet shows the finding closed.
Runs are `signoff sim signoff/nailrf.toml BENCH --corner C` on the schematic unless said otherwise.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | divider and u path dead at ss, 1.62 V, -40 C | margin and startup at ss_hot with temp -40 and ff_cold with temp 125, printing divider current, u and Vpre at 5 and 40 ns | open: run at the crossings in the next step |
| R2 | hand-over at CLK rise unordered (false 1 when SE_B falls) | skew sweep of SE_B against PRE_B, -100 to +300 ps, at sf_hot and ff at 125 C | open: next step |
| R3 | y not reset after a read of 1 | 0-after-1 read at fs_cold and ss with temp -40 | open: next step |
| R4 | swing above 0.9 V at 1.98 V | read bench at ff_cold with temp 125 and -40; colread prints RBL at release (v_rel_v) and the charge-sharing ratio | open: swing 0.945 V at ff_cold, -40 C and 0.939 V at sf_hot, -40 C on the macro (pending); the ratio is 0.76 to 0.93 after the read stack swap (design notes) |
| R5 | coupling into the floating RBL | same-cycle write and read of 0, both polarities, at ss -40 C and sf_hot | open: next step |
| R6 | WDEN and LAT race the input registers | pattern (every read shares its cycle with a write of another row) at every corner; power bench's q_hold_errors (Q sampled through each write and an idle cycle after a read) at tt and ff_cold, row q_holds; phases bench: LAT stays low in a cycle without a read, WDEN in one without a write | run: pattern 0 of 768 bits wrong at all five corners (signoff sim, first cell), q_hold_errors 0 at tt; WBL and WBLB are not saved by the pattern bench (the write bench shows the lines), so that part of the test is open |
| R7 | start-up bench that cannot fail | startup bench, PRE held 40 ns, settle to within 10 mV of the 40 ns level, every corner in CI | covered: 1.05 to 1.74 ns at the five corners (schematic); ss_hot at -40 C is a crossing for the next step |
| R8 | read bench that picks the easy bits | read bench: access only on Q rising after RWL (1 after 0), near row 0, far row 15 and row 7, other cells storing 1; swing over 1 after 0 and 1 after 1; x_1a1_over_1a0 compares the 1-after-1 digit-line fall with the 1-after-0 one | covered: CI runs it at every corner, both temperature ends; rows are lumped (no wordline resistance), so near and far differ only by decoder path |
| R9 | CI over its 30 minutes | CI prints its wall time | covered: `.ci/run` on a clean clone took 13 min 20 s on 8 cores (signoff run -j 6), after the macro decks were made fast (uic, KLU, bypass) and the parallel runs bounded by memory (design notes) |
| R10 | self-test to macro paths untimed | flow report of the macro paths; reset test toggling TEST_EN | open: comes with the self-test |
| R11 | bitline leakage at 125 C (downgraded) | hold bench at 125 C every corner (row hold_125c); holdlong (row clk_high_hold) | covered: no output error at any corner; droop 0.9 to 5.6 mV in 5 ns (ss_hot 5.6 mV, over the 5 mV budget, open) |
| S1 | the pattern cannot see a write that also lands in a wrong row (second review, case 1) | pattern: 17 cycles writing the checkerboard to row i while reading row i-1, 17 reading row i while writing the inverse to row i-1, then all 16 rows read; every read counted (768 bits); an i/i+8 alias of the write decoder reads wrong in the second pass (test_pattern_reads_see_the_old_word_and_catch_an_alias). A glitch of WWL0 or WWL15 on the 7 to 8 step writes a word equal to the checkerboard's own for those rows, so the pattern cannot see it: the phases bench counts unaddressed wordlines directly (rows no_stray_wordline, no_missed_wordline) | fixed: pattern 0 errors at every corner; wrong_wl 0 at every corner |
| S2 | longest CLK-high time taken from RBL droop, while y can fail first (second review, case 2) | holdlong: CLK held high at 125 C on a non-discharging read until the latch input flips, at every corner (row clk_high_hold, at least 1000 ns); the datasheet states 500 ns | fixed: Q held the whole 2 us run at all five corners with the present cell (first cut: flipped after 1344 ns at ff_cold, 125 C) |

Departures from the plan, with their measured reasons in docs/design-notes.md: the bitcell's read
stack is swapped (MN1, gate Q, on RBL; MN2, gate RWL, on RVG) so that stored 1s load RBL instead
of RVG; the sense adds CP_u (return of MN6's charge at the hand-over) and a capacitor on y
(C_y at least 3 C_n1); the divider carries 12 to 18 uA at tt, not 5 uA.
