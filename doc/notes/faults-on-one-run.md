# Planted faults judged on one run

## Symptom
The early-SAE fault (sae_early_tap) reran the split row at ten corner and temperature points, about 20 CPU minutes
of CI. Aimed at the read errors at sf, -40 C and 1.26/1.38 V instead, it would not have been caught: on a patched
copy the pattern bench at typical found no wrong bit (commit f429c63), and the read bench at typical found none
either, with a split of 0.57 mV at SAE (2026-12-26).

## Cause
SAE taken from the enable fires before the row rises, but the amplifier's first phase keeps integrating the split
while the row is up, so the decision still comes out right. Only the split row sees the fault.

## Fix
A row of the project's own, split_typical, holds the split at typical and 27 C, on the run that the energy rows
already take. The fault is aimed at it and reruns one read. The output latch's fault is aimed at the access budget
at slow and 85 C for the same reason (doc/notes/pullup-fault-without-glitches.md). In the CI run of commit 44943d9
the six faults of nutsa.toml took 229 s, against 1,180 s in that of commit 5bb89d3.
