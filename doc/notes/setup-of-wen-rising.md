# Setup of WEN rising at the slow corner

## Symptom
The setup bench at the slow corner (`signoff sim signoff/nutsa.toml setup --corner slow`, -40 C, commit f429c63,
4 min 50 s of one core) gave 0.162 ns for WEN rising, a write followed by a read, against the published 0.10 ns.
Every other pin and direction was at 0.033 ns or less.

## Cause
A read's window starts at the enable, and a write's waits for PCHB. The window gate must therefore see the new
WENLF before EN rises, and WENLF came three inverters after the latch's storage node (QB, WENL, WENLG, WENLF).

## Fix
nutsa_timing takes the latch's complement output WENLB as a port, and WENLF is one inverter of 2.4/1.2 um from it
(commit 1522dd9). WENL keeps its other loads (WE's write select, RD and the replica row's NAND3), and the latch's
own devices are unchanged.

The faster enable of the same commit (see five-hundred-megahertz.md) first moved the worst case to CEN falling,
0.102 ns at slow, until the enable NOR took CENL nearest its output. Setup and hold of that commit, each corner at
its own temperature (`signoff sim signoff/nutsa.toml setup --corner C`, schematic periphery):

| Corner | Setup (ns) | Worst | Hold (ns) |
|---|---|---|---|
| typical | 0.036 | CEN falling | 0.045 |
| slow | 0.064 | CEN falling | 0.063 |
| fast | 0.021 | WEN rising | 0.036 |
| sf | 0.047 | CEN falling | 0.056 |
| fs | 0.027 | CEN falling | 0.039 |

The slow row is from the trial just before commit 1522dd9, which differs from it only in WE's gate widths and in
the read cut's AOI pull-downs (5 um, now 4 um). WEN rising needs 0.053 ns there.
