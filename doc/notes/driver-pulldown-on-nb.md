# Wordline pull-down gated from NB

## Symptom
A trial that gated the row driver's pull-down MND from NB (the NAND3 output, VDD domain) in place of Y cut the
wordline fast, but the mean energy at typical rose to 3.57 pJ and the VDDA rail took 0.50 pJ a cycle
(`signoff sim signoff/nutsa.toml read --corner typical --at temp=27`, extracted column, 2026-12-25). 101 fC of VDDA
charge flowed in the 0.3 ns after CLK fell.

## Cause
MND turns on as soon as NB rises, while MPD stays on until the shifter has turned and Y has risen, two stages
later. Both drivers fight for that time on every cut and on the replica row's deselection at CLK fall.

## Fix
MND takes its gate from Y again, with MPD. The cut's speed comes from the WLEN gate and the shifter's sizes.
