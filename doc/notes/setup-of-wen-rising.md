# Setup of WEN rising at the slow corner

## Symptom
The setup bench at the slow corner (`signoff sim signoff/nutsa.toml setup --corner slow`, -40 C, commit f429c63,
4 min 50 s of one core) gave 0.162 ns for WEN rising, a write followed by a read, against the published 0.10 ns.
Every other pin and direction was at 0.033 ns or less.

## Cause
A read's window starts at the enable, and a write's waits for PCHB. The window gate must therefore see the new
WENLF before EN rises, and WENLF came three inverters after the latch's storage node (QB, WENL, WENLG, WENLF).

## Fix
nutsa_timing takes the latch's complement output WENLB as a port, and WENLF is one inverter of 2.4/1.2 um from it.
WENL keeps its other loads (WE's write select, RD and the replica row's NAND3). The latch's own devices are
unchanged.
