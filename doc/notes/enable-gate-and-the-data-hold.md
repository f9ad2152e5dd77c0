# Data hold lost at the slow corner after the enable gate was enlarged

## Symptom
With the enable NOR at 3.2/1.2 um, the read bench at the slow corner and 85 C (`signoff sim signoff/nutsa.toml
read --corner slow --at temp=85`, extracted column, 2026-12-25) read all 16 bits of word 15 as zero. Word 15 had
been written as all zeros, although D held 5A3C for the published setup and hold around the write's edge.

## Cause
CLKB drives both the clock inverter that makes CLKI and the enable NOR. The larger NOR loaded CLKB, CLKI came
later, and the data latches closed after D had already changed one hold time after the edge. The rising D of
half the bits and the falling D of the other half were both lost. The setup bench measures A, CEN and WEN, not D.

## Fix
The enable NOR is back at 1.6/0.6 um. WLEN starts from the enable directly, so the access does not need a faster
enable. Any later change on CLKB's load must be checked with the read bench at the slow corner, which writes with D
changing one hold time after the edge.
