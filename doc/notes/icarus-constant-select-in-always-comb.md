# Icarus refused a bit select inside always_comb

## Symptom
The BIST testbench failed to compile: Icarus Verilog 13 printed "sorry: constant selects in always_* processes are
not fully supported" for `word[0]` inside the BIST's always_comb, and the bench script counts any "sorry" as an
error.

## Cause
Icarus 13 makes an always_comb that reads a constant bit select sensitive to the whole vector and reports it as
unsupported. Synthesis (Yosys with read_slang) accepts the code.

## Fix
The bit is taken out by a continuous assignment (`assign parity = word[0]`), and always_comb reads parity.
