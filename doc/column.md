# The drawn column

One column of Nutsa is 4.30 um wide and 65.15 um tall, 280 um2, drawn by layout/nutsa_column.tcl from the kit's
Magic device generators. Sixteen columns abut side by side, and each wordline, PCHB, WE and SAE line runs across
the column's full width on Metal3. The column passes the kit's KLayout deck with no error and matches
spice/nutsa_column.spice in the run of 2026-12-26 at commit 31b2bed (`signoff run -j 2 signoff/column.toml`, SIGNOFF
PASS), which gives its area as 280.14 um2. The outline is unchanged from version 1.

![column](column.png)

*The column turned on its side, the sense amplifier at the left and word 15 at the right, rendered by
doc/column_png.py from the GDS that layout/nutsa_column.tcl writes (`make layout`). Shown are the well,
diffusion, poly, contacts and Metal1 to Metal3.*

| Rows, bottom up | Height (um) | Contents |
|---|---|---|
| sense amplifier | 28.8 | latch pull-ups and output resets in one strip, latch pull-downs, input pair, tail, between tap rails |
| write driver | 3.2 | two stacks sharing the ground contact, the local data inverter |
| precharge | 4.7 | MPBLB, MEQ and MPBL stacked, the supply rail with the well's taps |
| array | 28.2 | 16 bitcells of 4.30 by 1.60 um, 25.6 um in all, between two tie strips |

The bitcell is one half-cell and the same half-cell turned by 180 degrees. Neighbouring rows are mirrored, so each
shares its bitline, ground and supply contacts with the row above or below. BL and BLB run on Metal2 at the
column's two sides, and the ground and supply tracks between them. The wordline is a ladder of two Metal3 lines
joined at both ends and dropped to each access gate, because the cross-coupled nodes take Metal1 across the cell.
The tie strips at the array's two ends keep every n device within 14 um of a substrate tie, inside the 20 um of
LU.b, so the array has no middle strip. Metal4 straps join every supply rail of the column.

## Sense amplifier

The sense amplifier is drawn as its left half, which is placed once as drawn and once mirrored about the column's
vertical centre line. The mirror exchanges BL and BLB, XL and XR, and SO and SOB, so each device and wire of one
side has its image on the other. The tail, the SAE connection, the shared supply contacts and D lie on the centre
line. SAE arrives on its Metal3 line over the tail and reaches the tail's gate from both sides, and a Metal2 track
on the centre line takes it down to the resets.

| Group | Drawn as |
|---|---|
| latch pull-ups and output resets | one 1 um wide strip, MRSOB, MPL, MPR, MRSO, with MPL and MPR sharing the supply contact on the centre line and the strip ending on supply contacts |
| latch pull-downs | one 3 um finger each side, MNL on the left and MNR on the right, gate contacted below |
| input pair | four 1 um fingers each side, stacked along the centre line on a 2.5 um pitch, sharing the tail node's contacts there |
| tail | one 0.7 um device on the centre line, its gate contacted at both ends |

The latch's cross-coupling puts SO and SOB on both sides, so the pair changes sides in two crossovers. In each
crossover one net runs on Metal1 and the other on Metal3, and the second crossover is the mirror image of the
first, so each net takes each layer once. XL and XR stay on their own sides. The pull-down's gate is contacted
below its finger, so the gate track ends there and runs beside the drain track for 6.6 um only. SO leaves the column at x = 1.71 um and SOB at
x = 2.59 um, mirror images of each other. The Metal4 straps are at x = 1.50 um (VSS) and 2.80 um (VDD), also
mirror images, and D runs down the centre line on Metal4.

The latch pull-up strip has no dummies. The resets at its ends keep the length of diffusion alike for MPL and
MPR. Dummies with every terminal on SO or SOB were tried first, and the extraction then gave SOB 0.30 um2 more
junction than SO (doc/notes/mirrored-sense-amplifier.md).

The array loads BL more than BLB, because the bitcell's 180 degree half puts the unshared contacts of the end
rows on BL, and the write driver's data inverter sits beside BL. BLB's track therefore reaches 2.2 um further down
into the sense amplifier than BL's, a length set so that the offset bench's nominal offset came to zero.

## Wire capacitance

The extraction of 2026-12-26 (`signoff extract signoff/column.toml nutsa_column`, commit 024ea43) gives the
following wire capacitance on the bitlines and the sense nodes, each summed over every capacitor that touches the
node.

| Node | Wire (fF) | Node | Wire (fF) | Difference |
|---|---|---|---|---|
| BL | 11.70 | BLB | 11.74 | 0.3 % |
| SO | 6.75 | SOB | 6.75 | 0.1 % |
| XL | 2.03 | XR | 2.05 | 0.6 % |

SO and SOB carry 3.44 fF of coupling to each other, most of it from the tracks that run side by side on each
half. Version 1 had 5.6 fF of wire on each, and the cross-quad drawing of commit 1c3bd20 had 10.0 fF with 4.96 fF
of coupling. The input pair's 1 um fingers keep the 2 um fingers' places, so the poly between them is longer and
each bitline carries 0.30 fF more wire than with the 2 um fingers of commit 88b005c (11.40 and 11.44 fF).

## Offset

The offset bench loads SO and SOB with the output latch and 0.75 fF each for its route (benches/offset.sp). All
figures below are from the extracted column at commit 024ea43, run on 2026-12-26.

| Command | Corner | Offset (mV) | Sigma (mV) | Limit |
|---|---|---|---|---|
| `signoff sim -j 1 signoff/nutsa.toml offset --corner typical,fast --samples 0` | typical | 0.015 | | within 1 mV |
| same run | fast | 0.19 | | within 1 mV |
| `signoff sim -j 2 signoff/nutsa.toml offset --corner typical --samples 40` | typical | -12.47 to 18.88 | 6.59 | at most 8 mV |
| `signoff sim -j 1 signoff/nutsa.toml offset --corner fast --samples 40` | fast | -15.37 to 21.05 | 7.44 | at most 8 mV |
| the same with `--seed 2` (`-j 2`) | fast | -16.07 to 14.63 | 7.26 | at most 8 mV |

The column of commit 88b005c, with an input pair of 8/0.5 um and a 2 um tail, gave 6.48 mV at typical and 7.58 mV
at fast (7.58 mV again with `--seed 2`). Version 1's column gave sigmas of 5.91 mV at typical and 6.91 mV at fast
in its CI run, with a nominal offset of -5.64 mV. Each device instance takes its own length error, so the input
devices are drawn as four fingers, and the latch pull-downs as one 3 um finger each, no narrower than version 1's
(doc/notes/mirrored-sense-amplifier.md). The sizes are set in doc/notes/smaller-sense-pair.md.
