# Wordline cut at the end of the high phase at the slow corner

## Symptom
In the CI run of 2026-12-24 (`signoff run signoff/nutsa.toml`, schematic), the read bench at the slow corner
(ss, 1.14/1.30 V) and 85 C showed SAE at 1.41 ns, DCLK at 1.91 ns
and the wordline falling through half VDDA at 2.01 ns after the CLK edge, 10 ps after CLK fell. The plan places every
event of the high phase before 1.7 ns at that corner. No row failed.

## Cause
The delay chain's inverters have 0.40 um channels and about 100 ps of delay each at typical, and the chain and the
gates behind it slow down by about 40% at the slow corner. CUTT, after 6 stages, then ends WLEN late.

## Fix
Not made yet. The chain has 0.37 ns of margin at that corner between the 120 mV split and SAE, so its stages can be
shortened. It is done with the corner work, whose crossing runs check the split again at sf and 85 C.
