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
Verilog 13. Every BIST output reaches the model through a 0.5 ns transport delay, well inside the macro's 0.10 ns
setup and 0.15 ns hold. The model's clock starts one cycle into reset, because the BIST's outputs are unknown until
its first edge under reset. `python3 -m nutsa.bist [folder]` compiles the bench once and runs each case below with
its plusargs, and `make bist` does the same in build/bist. The model's violations are added to the failures of
every case.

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

`signoff sim signoff/nutsa.toml bist --corner typical` of 2026-12-25, on the model at its typical defaults (no
corner parameters are passed yet), gave the figures below. Logic simulation has no process corner, so the rows are
judged at typical alone.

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

The planted fault tests/faults/bist_counter_14.patch ends the address counter at word 14. Applied to a copy, the
same command gave failures = 10 with 210 enabled cycles and 15 words tested.
