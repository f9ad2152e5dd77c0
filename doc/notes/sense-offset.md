# Sense offset of 14 mV

## Symptom
The offset bench gave a sigma of 14.0 mV over 40 samples at typical, against a limit of 8 mV. Without mismatch the
offset was 0.01 mV, so the spread came from device mismatch alone.

## Cause
The reset PMOS on SO, SOB and the inner nodes XL and XR were 0.5/0.13 um, with a threshold sigma of about 8.6 mV
each. They are still partly on while SAE rises and the tail starts to draw current, so their mismatch sets the
starting difference of the two sides. The budget counted only the input pair and the latch devices.

## Fix
The four reset devices became 2.0/0.26 um, the input pair 8/0.5 um, the latch NMOS 3/0.5 um and the latch PMOS
2/0.5 um. The sigma is 6.24 mV over 40 samples (offset bench, schematic, `signoff sim` at typical). A first step
with 1.0/0.26 um resets and 2/0.5 um latch NMOS gave 8.0 mV over 16 samples.
