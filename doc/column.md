# The drawn column

One column of Nutsa is 4.30 um wide and 65.15 um tall, 280 um2, drawn by layout/nutsa_column.tcl from the kit's
Magic device generators. Sixteen columns abut side by side, and each wordline, PCHB, WE and SAE line runs across
the column's full width on Metal3. The column passes the kit's KLayout deck with no error and matches
spice/nutsa_column.spice in the run of 2026-12-25 at commit 0fa5670 (`signoff run signoff/column.toml`), which gives
its area as 280.14 um2.

![column](column.png)

*The column turned on its side, the sense amplifier at the left and word 15 at the right, rendered by
doc/column_png.py from the GDS that layout/nutsa_column.tcl writes (`make layout`). Shown are the well,
diffusion, poly, contacts and Metal1 to Metal3.*

| Rows, bottom up | Height (um) | Contents |
|---|---|---|
| sense amplifier | 29.0 | latch pull-ups, output resets, latch pull-downs, tail, input pair, each group between tap rails |
| write driver | 3.2 | two stacks sharing the ground contact, the local data inverter |
| precharge | 4.7 | MPBLB, MEQ and MPBL stacked, the supply rail with the well's taps |
| array | 28.2 | 16 bitcells of 4.30 by 1.60 um, 25.6 um in all, between two tie strips |

The bitcell is one half-cell and the same half-cell turned by 180 degrees. Neighbouring rows are mirrored, so each
shares its bitline, ground and supply contacts with the row above or below. BL and BLB run on Metal2 at the
column's two sides, and the ground and supply tracks between them. The wordline is a ladder of two Metal3 lines
joined at both ends and dropped to each access gate, because the cross-coupled nodes take Metal1 across the cell.
The tie strips at the array's two ends keep every n device within 14 um of a substrate tie, inside the 20 um of
LU.b, so the array has no middle strip. Metal4 straps join every supply rail of the column.

The input pair is a common centroid, ABBA with each letter two 2 um fingers that share a drain, with a dummy at
each end of the row. The latch pull-downs and the latch pull-ups are drawn in the same orientation with dummies at
the row ends, and every dummy has all its terminals on one net, so the comparison drops it. The output resets MRSO
and MRSOB share their supply contact, and each takes SAE from its own side of the column.

The inner nodes XL and XR have no reset device. Their row, first drawn with 2.00/0.26 um resets and then with weak
0.15/0.50 um ones, is left empty, so the column keeps its outline.

The extraction of 2026-12-25 (`signoff extract signoff/column.toml nutsa_column`, extracted column at commit
4e26250) gives each bitline 11.8 fF of wire and each wordline 2.2 fF a column. The sense nodes carry the following
wire capacitance, summed over every coupling.

| Node | Wire (fF) |
|---|---|
| SO | 5.58 |
| SOB | 5.37 |
| XL | 4.58 |
| XR | 4.46 |
