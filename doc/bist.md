# The BIST

nutsa_bist (rtl/nutsa_bist.sv) tests the macro from its pins after every reset. It runs March C- with word-wide
backgrounds and every read repeated, then the checkerboard, its inverse and the checkerboard again, then two
masked-write elements. It makes one access a cycle at 250 MHz, registers q one cycle after the macro takes a read,
compares it one cycle later, and reports pass or fail with the address of the first failing read. It is
synthesisable SystemVerilog with one clock and a synchronous reset, and every output comes from a flip-flop.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK |
| rst_n | input | 1 | synchronous reset, active low |
| a | output | 4 | macro address |
| cen | output | 1 | macro chip enable, active low |
| wen | output | 1 | macro write enable, low writes |
| d | output | 16 | write data, and the expected word during a read |
| bwen | output | 16 | macro bit-write enable, low writes the bit |
| q | input | 16 | macro read data |
| done | output | 1 | the last read has been compared |
| pass | output | 1 | done and no read failed |
| fail | output | 1 | a read differed from its expected word |
| fail_address | output | 4 | address of the first failing read |

During reset cen and wen are high and every other output is 0. The test starts at the first edge after rst_n rises.

## Sequence

| Element | Order | Accesses per word | Accesses |
|---|---|---|---|
| w0 | up | w0 | 16 |
| r0, r0, w1 | up | 3 | 48 |
| r1, r1, w0 | up | 3 | 48 |
| r0, r0, w1 | down | 3 | 48 |
| r1, r1, w0 | down | 3 | 48 |
| r0, r0 | up | 2 | 32 |
| write checkerboard | up | 1 | 16 |
| read checkerboard | up | 1 | 16 |
| write inverse | up | 1 | 16 |
| read inverse | up | 1 | 16 |
| write checkerboard | up | 1 | 16 |
| read checkerboard | up | 1 | 16 |
| write inverse, even bits masked; read | up | 2 | 32 |
| write solid inverse, odd bits masked; read | up | 2 | 32 |

The checkerboard of word w has bit b set when w + b is odd (0xAAAA in word 0, 0x5555 in word 1). Every write of
March C- and of the checkerboards has bwen at 0. The 400 enabled cycles read every word 15 times and write it 10
times. After the last access cen stays high, and a, d and bwen keep their last values.

The repeated read catches a read that returns the right value and then flips the cell. The checkerboard written
again after its inverse makes each bit that the first checkerboard holds at 0 fall once while its neighbours rise,
so an intra-word coupling fault in which a falling bit sets its neighbour to 0 is seen whichever bit of the pair is
the aggressor.

The masked elements start from the checkerboard. The first writes the inverse with bwen at 0x5555, so the odd bits
are written and the even bits keep their value, and the word reads solid (0x0000 in even words, 0xFFFF in odd
ones). The second writes the solid word's inverse with bwen at 0xAAAA, and the word reads as the inverse
checkerboard. Each bit is masked once and written once, and every write sends a value that differs from the stored
one, so a masked bit that is written and an unmasked bit that is not both change what is read.

## Compare

A read leaves the BIST's registers at edge k - 1 and is taken by the macro at edge k. At edge k the compare stage
copies its address and expected word (from a and d), at edge k + 1 it registers q, which is valid by then, and at
edge k + 2 it compares the registered q. fail is set by `fail | (compare & (q_taken != compare_expected))`, so an
unknown q makes fail unknown in simulation rather than being dropped. done rises at the edge of the last compare,
together with the final pass and fail, 3 cycles after the last access.

## Testbench

The testbench tests/bist/nutsa_bist_tb.sv runs nutsa_bist around the real-number model rtl/nutsa_model.sv in Icarus
Verilog 13. Every BIST output reaches the model through a 0.5 ns transport delay, after the macro's 0.15 ns hold and
well before the period less its 0.10 ns setup, which the flow's output delays guarantee. The model's clock starts
one cycle into reset, because the BIST's outputs are unknown until its first edge under reset. The bench `bist`
(`python3 -m nutsa.bist`, run by signoff at typical) first simulates the model's block benches at the typical corner
(nutsa/model.py), then compiles the testbench once and runs each case below with the model's parameters and the
case's own plusargs. `make bist` runs the same through `signoff sim` in build/bist. The model's violations are added
to the failures of every case.

| Case | Checks |
|---|---|
| clean | done within 500 cycles of reset, pass 1 and fail 0, pass, fail and fail_address unchanged after done, q known and equal to the word last written (masked bits kept) at every compare strobe, exactly 400 enabled cycles, 15 reads and 10 writes of every word, the reference order with the right data and mask |
| reset | rst_n unknown for two edges and then low for four, then the clean checks; outputs at their reset values after each reset edge, and the number of unknown output bits after every edge from the first reset edge until four cycles after done |
| zero_delay | the clean checks with the model in zero-delay mode and no wire delay, so every pin moves at the clock edge |
| flip_checkerboard_word7 | a bit of word 7 inverted after its first checkerboard write, so only that read fails: fail_address 7 |
| flip_last_read | a bit of word 15 inverted after its last write, so only the last read of the test fails: fail_address 15, with fail final when done rises |
| unknown_cell_word7 | a bit of word 7 made unknown after its checkerboard write: fail not 0 and pass not 1 |
| first_failure | word 15 stuck at 0 and word 7 flipped later: fail_address 15 |

The fault cases change the model's array from the testbench, between clock edges. An effect that follows an access
is applied at the falling edge after it, when a write has landed in both of the model's modes, and a read that
flips its cell before returning is applied at the falling edge before it. Each fault case checks that done rises
with fail 1 and pass 0 and that the status does not change after done, and the stuck-at cases also check the fail
address. A listed miss runs and is printed but checked for nothing, so it never adds to the failures.

| Type | Cases | Fault |
|---|---|---|
| stuck | 4 | a cell of word 0 or 15 held at 0 or 1 after every change of its word |
| transition | 2 | a cell of word 3 that cannot rise, and one of word 12 that cannot fall |
| coupling_inter | 5 | an aggressor reaching a level sets a cell of another word to 0 or 1: both directions, both values, aggressor below and above the victim, and one pair in different columns |
| coupling_intra | 7 | the same between neighbouring bits of one word, three of them with the aggressor falling and the victim set to 0; one pair two bits apart is a listed miss |
| decoder | 2 | a write of word 5 also reaches word 10, and a write of word 12 reaches word 3 instead (word 12 keeps its power-up value, taken as 0) |
| destructive_read | 2 | reading a 0 in word 0, or a 1 in word 15, flips the cell and returns the flipped value |
| deceptive_read | 2 | reading a 0 in word 7, or a 1 in word 9, returns the right value and then flips the cell |
| masked_write | 2 | a masked write of word 4 (even bit) or word 11 (odd bit) writes that bit |

The listed miss is a coupling between bits 2 and 4 of word 6, the aggressor falling and setting the victim to 0.
Every background sets bits of the same parity alike, so whenever bit 2 falls, bit 4 is written 0 in the same
access or is masked at 0. Catching it would take backgrounds that set such bits apart, such as 0x3333 and its
inverse.

## Results

The bench run of commit f9c99e5 (`signoff sim -j 2 signoff/nutsa.toml bist --corner typical`), on the model with the
parameters of its block benches at typical, gave the figures below. Logic simulation has no process corner, so the
rows are judged at typical alone.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| cycles from reset to done | 403 |
| enabled cycles | 400 |
| words tested | 16 |
| model violations | 0 |
| cases | 33 |
| zero_delay_failures | 0 |

| Type | caught_&lt;type&gt; | cases_&lt;type&gt; |
|---|---|---|
| stuck | 4 | 4 |
| transition | 2 | 2 |
| coupling_inter | 5 | 5 |
| coupling_intra | 6 | 7 |
| decoder | 2 | 2 |
| destructive_read | 2 | 2 |
| deceptive_read | 2 | 2 |
| masked_write | 2 | 2 |

The one miss is the listed one (misses = 1, listed_misses = 1). Every caught fault gave as fail_address the word
whose read it spoils: the faulty word, or the victim's word for a coupling fault and for the decoder's extra write.
Runs of the same cases by hand on the model's default parameters, with copies of the BIST that differ in one
element, show what each element adds: without the repeated reads deceptive_read0 escaped, and without the second
checkerboard (the masked elements starting from the inverse) intra_fall_sets0_word7 escaped.

The run took 210 s of CPU (user and system), almost all of it in the block benches' ngspice runs. The same command
took 198 s on commit e019191, before the fault cases, and the 33 Icarus cases took 3 s on the model's default
parameters.

Yosys 0.69 (`read_slang`, `synth -top nutsa_bist`) maps the design to 192 generic cells, of which 60 are
flip-flops, 16 of them for q. Every pattern has its even bits equal and its odd bits equal, so d, bwen and each
stage of the expected word take two flip-flops each.

The planted fault tests/faults/bist_counter_14.patch ends the address counter at word 14. The same command on a copy
of commit f9c99e5 with the patch applied missed the bist_bench row with failures = 14 (375 enabled cycles, 15 words
tested), while the BIST of its clean case still reported a pass.

## Flow

nutsa/flow.py (the bench `flow`, and `make flow` in build/flow) takes rtl/nutsa_bist.sv through the kit's stock
OpenROAD flow for ihp-sg13g2 (flow/config.mk) from synthesis to the finished GDS, and then times the routed design
in an OpenROAD session of its own for each library corner (flow/sta.tcl): one Liberty corner loaded, the parasitics
extracted from the routed design, and the SDC flow/nutsa_bist.sdc with its 5 % derate on cell and wire delays.

The macro's CLK pin will be a sink of the BIST's clock tree, so the macro's pins are timed against a virtual clock,
macro_clk, whose latency is the tree's insertion delay: the mean of the rising edge's early and late arrival over
every register's clock pin, measured on the routed tree at each corner in flow/sta.tcl and printed as
clock_latency_slow_ns and clock_latency_fast_ns. The flow itself repairs against 0.20 ns, the fast corner's figure,
because hold at the macro's pins binds there. The latency is set as a source latency, because the flow marks every
clock propagated after the tree and so drops a virtual clock's network latency.

| Constraint | Value |
|---|---|
| clock on clk | 4.0 ns |
| macro_clk, virtual | 4.0 ns, the tree's latency at each corner, 0.10 ns of uncertainty from and to clk |
| a, cen, wen, d, bwen (the macro's setup and hold) | output delay on macro_clk, -max 0.10 ns, -min -0.15 ns |
| q (the macro's latest and earliest bit) | input delay on macro_clk, -max 1.57 ns, -min 0.73 ns |
| rst_n | input delay -max 1.0 ns, -min 0.2 ns |
| done, pass, fail, fail_address | output delay -max 1.0 ns, -min 0 ns |
| inputs and outputs | driven by sg13g2_buf_4, loaded by 10 fF |
| derate | 0.95 early, 1.05 late |

The access bounds of q are the read bench's: the earliest Q bit of any read, 0.732 ns at fast and -40 C, and the
latest, 1.565 ns at slow and 85 C with VDDA tied to VDD (CI run of commit 7da7a52, datasheet, Timing), rounded out
to 0.73 and 1.57 ns. They are set once, as macro_access_min and macro_access_max at the top of the SDC, beside the
macro's setup and hold.

The flow repairs both corners at once (CORNERS = slow fast, with 0.05 ns of setup and hold margin). The clock tree
has at most 8 sinks a buffer and a buffer every 50 um, because every Liberty pin of the kit carries a fanout limit of
8. Only the outputs get port buffers, since each q bit feeds a register of its own. The script fails if any endpoint
is unconstrained, any net lacks parasitics or any count can't be read. flow.violations adds the router's DRC count,
the antenna violations, and the slew, capacitance and fanout violations at both corners.

The CI run of commit 7da7a52 gave the figures below on the routed BIST, each corner timed on its own with the 5 %
derate. The flow run of commit f9c99e5 (`signoff sim -j 2 signoff/nutsa.toml flow --corner typical`), with the
provisional bounds of 0.70 and 1.60 ns, gave the same but for the setup slack at fast, 2.209 ns.

| Figure | slow | fast |
|---|---|---|
| clock tree latency, mean at the registers (ns) | 0.462 | 0.198 |
| setup slack (ns) | 1.124 | 2.239 |
| hold slack (ns) | 0.160 | 0.142 |
| slew, capacitance and fanout violations | 0 | 0 |

The router left no DRC violation and no antenna violation. The design has 408 cells, 6,280 um2 of them in a core of
9,907 um2. The worst setup path at slow runs between two bits of the element counter. The worst hold path at fast
runs from cen's register into the compare stage's check register (0.142 ns), and the macro's own pins follow at
0.15 ns (cen, wen and a). The run took 96 s of CPU, against 93 s for the same command on commit e019191.
