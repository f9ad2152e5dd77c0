# Split at SAE after the column was redrawn

## Symptom
With the column redrawn for the mask, the split at SAE rose by 6 to 8 mV at every corner but slow. The read bench
over all its points on commit e041164 (`signoff sim signoff/nutsa.toml read`) gave 251.9 mV at fs and -40 C, over
the design's window of 100 to 250 mV, while the row at SAE was 95.29 % of VDDA at fs and 85 C, against the 95 % of
its own row.

## Cause
BL and BLB lost about 0.5 fF of wire each when the local data inverter and D's track beside BL went (11.70 to
11.19 fF, doc/column.md), so the same cell current splits them faster while SAE, which follows the replica row, is
unchanged. The split at fs and -40 C and the row at SAE at fs and 85 C bind from opposite sides: an earlier SAE
lowers the one and the other together.

## Attempts
Each is the read bench at fs, -40 and 85 C, 1.26/1.40 V, with the SAE driver's widths changed.

| SAE driver (um) | Split, fs, -40 C (mV) | Row at SAE, fs, 85 C (%) | Bench |
|---|---|---|---|
| 10/5 | 251.9 | 95.29 | nine cycles, commit e041164 |
| 12/6 | 224.7 | 94.22 | ten cycles, trial on the working tree |
| 10.2/5.1 | 248.5 | 95.15 | ten cycles, trial on the working tree |
| 10.2/5.1 | 251.0 | 95.15 | eight cycles, CI run of commit 68ba094 |
| 10.4/5.2 | 247.8 | 95.02 | eight cycles, CI run of commit 7da7a52 |
| 10.6/5.3 | 244.7 | 94.89 | eight cycles, trial on a copy |

The eight-cycle bench reads word 15 after one read of word 0 rather than two, and its smallest split at fs and
-40 C is 2.5 mV larger than the ten-cycle bench's.

## Fix
The SAE driver is 10.4/5.2 um. Both rows are met, by 2.2 mV and 0.02 % of VDDA. The window is that narrow at fs
because SAE follows the row and not the cell current; a sense enable from a replica bitline would track the bitlines
(signoff/pending, boost_gain). Adding wire to BL and BLB would restore the old split for energy that buys nothing,
and was not done.
