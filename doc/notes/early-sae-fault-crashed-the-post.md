# The planted early SAE stopped the read bench's post instead of failing the split row

## Symptom
In the CI run of commit 4e26250 the planted fault sae_early_tap was not caught. At all ten points of the split row
the read bench's post exited with an error ("edges[2] ... is not after edges[1]") and printed no figure, and a run
that gives no value is no catch.

## Cause
The post splits the read's high phase into three energy windows at the selected wordline and at SAE. With SAE taken
from WSTART it fires about 0.17 ns before the wordline rises, the window edges were out of order, and the energy
function rejected them, which ended the whole post before the split was printed.

## Fix
The three windows are printed only when the wordline rises before SAE and SAE before CLK falls. Otherwise the high
phase is printed whole, and the split row judges the read. With the fault applied, `signoff sim signoff/nutsa.toml
read --corner typical` (2026-12-25, extracted column) printed a split of 0.12 to 0.27 mV at -40 and 85 C, which
fails the split row.
