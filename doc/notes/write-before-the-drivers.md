# Write lost when the row rose with its write drivers

## Symptom
Once WLEN started from the enable, the weak-write bench at sf, -40 C and 1.26/1.38 V (`signoff sim
signoff/nutsa.toml weakwrite`, extracted column, 2026-12-25) gave 3 errors: the second write, of a one, left both
weak cells and row 0's own cell at zero, and both bitlines of the column ended near ground.

## Cause
The write's row now rose at the same time as WE, no longer after the precharge. The three cells of the bench's
row 0 hold zero on BL's side, and with the row at VDDA they discharged the floating BL before the write driver had
pulled BLB down, so no side was left high to raise Q.

## Fix
A write's window waits for the precharge to be off, as WE does (PCHB is a third term of the window's gate, beside
WENL, so a read's window still starts from the enable), and the write cut's chain starts from PCHB. WE then leads
the row by about 0.2 ns. A trial that made the window wait for WE itself, through a NAND of WENB and WEB, lost the
first read after a deselected cycle: WEN changes one setup time before that edge, and RW rose after the enable, so
the read's window started 90 ps late and the replica's cut ended it before the row rose. The bench's edge measures
now count from the first clock edge, because the uic start lifts wordline 0 for a few ps.
