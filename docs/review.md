# nailrf review table

Each finding of the plan's design review (R1 to R11) and each case of its second reading (S1, S2),
the test or run that covers it, and its state. "Open" means no run yet shows the finding closed.
Runs are `signoff sim signoff/nailrf.toml BENCH --corner C` on the schematic unless said otherwise.

| id | finding | test or run | state |
|---|---|---|---|
| R1 | divider and u path dead at ss, 1.62 V, -40 C | margin and startup at ss_hot with temp -40 and ff_cold with temp 125, printing divider current, u and Vpre at 5 and 40 ns | open: run at the crossings in the next step |
| R2 | hand-over at CLK rise unordered (false 1 when SE_B falls) | skew sweep of SE_B against PRE_B, -100 to +300 ps, at sf_hot and ff at 125 C | open: next step |
| R3 | y not reset after a read of 1 | 0-after-1 read at fs_cold and ss with temp -40 | open: next step |
| R4 | swing above 0.9 V at 1.98 V | read bench at ff_cold with temp 125 and -40, RBL and RVG at release and at the end of the access phase | open: next step |
| R5 | coupling into the floating RBL | same-cycle write and read of 0, both polarities, at ss -40 C and sf_hot | open: next step |
| R6 | WDEN and LAT race the input registers | pattern at tt saving WBL and WBLB; a read, write, idle sequence checking Q holds | see below |
| R7 | start-up bench that cannot fail | startup bench, PRE held 40 ns, every corner in CI | see below |
| R8 | read bench that picks the easy bits | read bench: discharging reads only, 1 after 0, 0 after 1, 1 after 1, others storing 1, near and far rows | see below |
| R9 | CI over its 30 minutes | CI prints its wall time | see below |
| R10 | self-test to macro paths untimed | flow report of the macro paths; reset test toggling TEST_EN | open: comes with the self-test |
| R11 | bitline leakage at 125 C (downgraded) | hold bench at 125 C every corner; holdlong for the CLK-high limit | see below |
| S1 | the pattern cannot see a write that also lands in a wrong row | pattern: second pass reads row i while writing the inverse to row i-1, then all rows read; phases bench counts wordlines that rise unaddressed | see below |
| S2 | longest CLK-high time taken from RBL droop, while y can fail first | holdlong: CLK held high at 125 C until Q flips | see below |
