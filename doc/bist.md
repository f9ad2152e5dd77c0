# The BIST

nutsa_bist (rtl/nutsa_bist.sv) tests the macro from its pins after every reset. It runs March C- with word-wide
backgrounds and then the checkerboard pair, one access a cycle at 250 MHz, compares each read one cycle after the
macro takes it, and reports pass or fail with the address of the first failing read. It is synthesisable
SystemVerilog with one clock and a synchronous reset, and every output comes from a flip-flop.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK |
| rst_n | input | 1 | synchronous reset, active low |
| a | output | 4 | macro address |
| cen | output | 1 | macro chip enable, active low |
| wen | output | 1 | macro write enable, low writes |
| d | output | 16 | write data, and the expected word during a read |
| q | input | 16 | macro read data |
| done | output | 1 | the last read has been compared |
| pass | output | 1 | done and no read failed |
| fail | output | 1 | a read differed from its expected word |
| fail_address | output | 4 | address of the first failing read |

During reset cen and wen are high and every other output is 0. The test starts at the first edge after rst_n rises.

## Sequence

| Element | Order | Accesses |
|---|---|---|
| w0 | up | 16 |
| r0, w1 | up | 32 |
| r1, w0 | up | 32 |
| r0, w1 | down | 32 |
| r1, w0 | down | 32 |
| r0 | up | 16 |
| write checkerboard | up | 16 |
| read checkerboard | up | 16 |
| write inverse | up | 16 |
| read inverse | up | 16 |

The checkerboard of word w has bit b set when w + b is odd (0xAAAA in word 0, 0x5555 in word 1). The 224 enabled
cycles read and write every word 7 times. After the last access cen stays high, and a and d keep their last values.

## Compare

A read leaves the BIST's registers at edge k - 1 and is taken by the macro at edge k. At edge k the compare stage
copies its address and expected word (from a and d) into its own registers, and at edge k + 1 it compares q, which
is valid by then and holds through the following write. fail is set by `fail | (check & (q != expected))`, so an
unknown q makes fail unknown in simulation rather than being dropped. done rises at the edge of the last compare,
together with the final pass and fail.

## Bench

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
| clean | done within 300 cycles of reset, pass 1 and fail 0, pass, fail and fail_address unchanged after done, q known and equal to the word last written at every compare strobe, exactly 224 enabled cycles, 7 reads and 7 writes of every word, the reference order with the right data |
| reset | rst_n unknown for two edges and then low for four, then the clean checks; outputs at their reset values after each reset edge, and the number of unknown output bits after every edge from the first reset edge until four cycles after done |
| stuck0_word15, stuck1_word15, stuck0_word0, stuck1_word0 | a cell held at 0 or 1 after every change of its word: fail 1, pass 0, fail_address that word |
| flip_checkerboard_word7 | a bit of word 7 inverted after its checkerboard write, so only the checkerboard read fails: fail_address 7 |
| flip_last_read | a bit of word 15 inverted after its inverse write, so only the last read of the test fails: fail_address 15, with fail final when done rises |
| unknown_cell_word7 | a bit of word 7 made unknown after its checkerboard write: fail not 0 and pass not 1 |
| first_failure | word 15 stuck at 0 and word 7 flipped later: fail_address 15 |

## Results

The CI run of 2026-12-25 on commit d6158cc (`signoff run signoff/nutsa.toml`), on the model with the parameters of
its block benches at typical (extracted column), gave the figures below. Logic simulation has no process corner, so
the rows are judged at typical alone.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| cycles from reset to done | 226 |
| enabled cycles | 224 |
| words tested | 16 |
| model violations | 0 |

Yosys 0.69 (`read_slang`, `synth -top nutsa_bist`) maps the design to 133 generic cells, of which 33 are
flip-flops. The data patterns have every even bit equal and every odd bit equal, so d and the expected word take
two flip-flops each.

The planted fault tests/faults/bist_counter_14.patch ends the address counter at word 14. In the same CI run it
failed the bench row with failures = 10 (210 enabled cycles and 15 words tested, from a run of the bench by hand on
a patched copy).

## Flow

nutsa/flow.py (the bench `flow`, and `make flow` in build/flow) takes rtl/nutsa_bist.sv through the kit's stock
OpenROAD flow for ihp-sg13g2 (flow/config.mk) from synthesis to the finished GDS, and then times the routed design
in an OpenROAD session of its own for each library corner (flow/sta.tcl): one Liberty corner loaded, the parasitics
extracted from the routed design, and the SDC flow/nutsa_bist.sdc with its 5 % derate on cell and wire delays.

| Constraint | Value |
|---|---|
| clock on clk | 4.0 ns |
| a, cen, wen, d (the macro's setup and hold) | output delay -max 0.10 ns, -min -0.15 ns |
| q (the macro's access time limit and its fastest access) | input delay -max 3.0 ns, -min 1.0 ns |
| rst_n | input delay -max 1.0 ns, -min 0.2 ns |
| done, pass, fail, fail_address | output delay -max 1.0 ns, -min 0 ns |
| inputs and outputs | driven by sg13g2_buf_4, loaded by 10 fF |
| derate | 0.95 early, 1.05 late |

The flow repairs both corners at once (CORNERS = slow fast, with 0.05 ns of setup and hold margin). The clock tree
has at most 8 sinks a buffer and a buffer every 50 um, because every Liberty pin of the kit carries a fanout limit of
8. Only the outputs get port buffers: q arrives 1.0 ns before the next edge at the slow corner and feeds a 16-bit
compare, and an input buffer took 0.13 ns of that. The script fails if any endpoint is unconstrained, any net lacks
parasitics or any count can't be read. flow.violations adds the router's DRC count, the antenna violations, and the
slew, capacitance and fanout violations at both corners.

The same CI run gave the figures below on the routed BIST, each corner timed on its own with the 5 % derate.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.091 | 0.632 |
| hold slack (ns) | 0.124 | 0.145 |
| slew, capacitance and fanout violations | 0 | 0 |

The router left no DRC violation and no antenna violation. The design has 275 cells, 3,912 um2 of them in a core of
9,907 um2. The worst setup path runs from q, 3.0 ns after the edge, through the 16-bit compare into fail_address.
