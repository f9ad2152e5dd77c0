# The BIST bench counted known accesses as out of order

## Symptom
While the bench was being checked against altered copies of nutsa_bist, a copy that changed only the reset of one
status register made the pin scoreboard report 88 accesses out of order, with addresses and data that matched the
reference sequence when printed.

## Cause
Icarus Verilog 13 returns 1 from `$isunknown` of a concatenation, such as `$isunknown({macro_wen, macro_a})`, even
when every bit is known. The same call returned 0 in other builds of the same bench, so the fault came and went
with unrelated changes to the design. `$isunknown` of a single variable and `$countbits` of a net are correct.

## Fix
The scoreboard tests each pin with its own `$isunknown`, and the reset test counts unknown bits with `$countbits`
on a net that gathers the 29 output bits.
