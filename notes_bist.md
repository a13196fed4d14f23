# Self-test: notes for the design notes and the datasheet

## The self-test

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

### Mode change

TEST_EN passes through two flip-flops, then a third holds the last mode. The macro's inputs come
from your port while the synchronised mode and the last mode are both off, and from the self-test
while both are on. In the one cycle in which they differ (the change-over) RE = WE = 0, so the
macro neither reads nor writes while its inputs switch source. Raising TEST_EN after a CLK rise
gives your port two more rises, the change-over at the third, an idle cycle, and the first write
of the March at the fifth rise. Lowering TEST_EN in the middle of a March aborts it: DONE stays
low, and the macro is back on your port at the fourth rise.

### Algorithm and cycles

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

### Status

FAIL, FAIL_ADDR and FAIL_BIT are set by the first read that differs from the expected word. When
several bits of that word differ, FAIL_BIT is the lowest of them. Later failing reads never change
them. A Q bit that is unknown (X in simulation, for example the model's read with no margin) counts
as a failing bit. DONE, FAIL, FAIL_ADDR and FAIL_BIT hold until the next start of a March or a
reset; reset clears them to 0.

### Faults detected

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

## Runs and results

| run | command | result |
|---|---|---|
| bist (Icarus 13, around the model of branch m7, commit a69f074) | `signoff sim signoff/nailrf.toml bist --corner tt` | 14 cases, failures = 0 |
| bist_reset (Icarus 13) | `signoff sim signoff/nailrf.toml bist_reset --corner tt` | 57,564 output-bit samples, unknown_outputs = 0 |
| logic fault (FAIL_ADDR overwritten by later failures) | `signoff run signoff/nailrf.toml --only faults` | caught by logic_bench: failures = 1 |
| synthesis | `yosys -p "read_slang rtl/nailrf_bist.sv; synth -top nailrf_bist"` | 0 errors, 0 warnings; 213 generic cells, 39 flip-flops |
| bist_spice: the RTL in Icarus through d_cosim, driving the transistor macro with the extracted column, tt (1.8 V, 27 C), 100 MHz | `make bist-spice` | done = 1, fail = 0, fail_addr = 0, fail_bit = 0; DONE rose at 1670.2 ns; 68 minutes of one ngspice run, 3.5 GB |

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

## Design notes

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
