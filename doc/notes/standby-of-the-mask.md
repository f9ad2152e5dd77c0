# Standby current with the mask

## Symptom
The standby current at the fast corner and 85 C rose from 1.392 uA (CI run of commit eb16ddd) to 1.592 uA with the
mask (`signoff sim signoff/nutsa.toml standby --corner fast`, commit d9c84df), over the design's 1.5 uA and
well inside the specification's 5 uA.

## Cause
Measured by removing parts on a copy, one run each at fast, 85 C, 1.26/1.40 V: the sixteen mask latches draw
63 nA, and the data clock's gate and its 10/5 um driver 83 nA, most of it in the driver's PMOS and the gate's
pull-down that is off while the clock is stopped high. The rest is spread over the mask gates, the enable gate and
the write drivers.

## Attempts
1. The mask gates' devices at 0.15 um: 1.5904 uA against 1.5915 uA, so they are not the leak, and they were put
   back to 0.13 um.
2. The data clock's PMOS and its gate's pull-downs at 0.15 um (commit 272ff9e), which still close the latches within
   D's hold at slow (read bench at -40 and 85 C, no error): 1.5786 uA.
3. The driver and gate at a tenth of their width, on the copy without the mask latches: 1.445 uA. No read was run
   on it. A 6/3 um driver behind a NAND3 already closed the latches 0.136 ns after CLK at slow and 85 C, later than
   D's change at 0.132 ns (gated-data-clock.md), so the size stays.

## State
The mask latches are of D's cell, as the plan requires, and the data clock must close them within D's hold, so the
design's 1.5 uA row stands in signoff/pending with its figure. A lower-leakage latch cell for every input, with its
output inverters at 0.15 um, is the next step and moves the address path's setup and hold.
