# Read cut that reached the row before its shifter had turned

## Symptom
With the read cut taken from the replica driver's NAND3 output through one inverter and the one-stage WLEN gate
(`signoff sim signoff/nutsa.toml read`, extracted column, 2026-12-25, before commit ec1b242 landed), the read at
typical and 27 C cut the selected wordline at 0.755 ns, before SAE at 0.763 ns, with the wordline at 40 % of VDDA
when SAE fired. At the slow corner and 85 C the wordline rose to 26 % of VDDA only and every bit of word 15 read
wrong.

## Cause
The cut path from the replica's NAND3 output (an inverter, the WLEN gate, the row's NAND3) is shorter than the
path that raises the row (the NAND3, SEL, the shifter's fight between MNY and MPY, the driver). At the slow corner
the shifter's fight is slowest, so NB rose again before the row's shifter had turned.

## Fix
The cut is taken from the replica driver's own output-stage gate Y. Y falls only once the replica's shifter has
turned, and the selected row's shifter, which sees the same inputs and load, has turned with it, so the row always
rises whole before the cut can reach it.
