# The drawn column

One column of Nutsa is 4.30 um wide and 63.91 um tall, 275 um2, drawn by layout/nutsa_column.tcl from the kit's
Magic device generators. Sixteen columns abut side by side, and each wordline, PCHB, WE and SAE line runs across
the column's full width on Metal3. The column passes the kit's KLayout deck with no error and matches
spice/nutsa_column.spice in the run of 2026-12-26 at commit 392f41c (`signoff run -j 2 signoff/column.toml`, SIGNOFF
PASS, its layout fault caught by LVS), which gives its area as 274.81 um2. It is as wide as version 1's column and
1.24 um shorter, because the write driver has no data inverter of its own since the bit-write mask came in.

![column](column.png)

*The column turned on its side, the sense amplifier at the left and word 15 at the right, rendered by
doc/column_png.py from the GDS that layout/nutsa_column.tcl writes (`make layout`). Shown are the well,
diffusion, poly, contacts and Metal1 to Metal4.*

| Rows, bottom up | Height (um) | Contents |
|---|---|---|
| sense amplifier | 28.8 | latch pull-ups and output resets in one strip, latch pull-downs, input pair, tail, between tap rails |
| write driver | 3.1 | MNWL, MNDL, MNDR and MNWR in one strip across the column, sharing the ground contact on the centre line |
| precharge | 3.6 | MPBLB, MEQ and MPBL stacked, the supply rail with the well's taps |
| array | 28.4 | 16 bitcells of 4.30 by 1.60 um, 25.6 um in all, between two tie strips |

Each height is measured to the centre of the rail that a row shares with the next, and the write driver's to the
lower edge of the precharge well.

The bitcell is one half-cell and the same half-cell turned by 180 degrees. Neighbouring rows are mirrored, so each
shares its bitline, ground and supply contacts with the row above or below. BL and BLB run on Metal2 at the
column's two sides, and the ground and supply tracks between them. The wordline is a ladder of two Metal3 lines
joined at both ends and dropped to each access gate, because the cross-coupled nodes take Metal1 across the cell.
The tie strips at the array's two ends keep every n device within 14 um of a substrate tie, inside the 20 um of
LU.b, so the array has no middle strip. Metal4 straps join every supply rail of the column.

## Ports

Every port is labelled on its own metal in the top cell. Places are in the layout's coordinates, in which the
column spans x = 0 to 4.30 um and y = -2.90 to 61.01 um.

| Port | Layer | Place | Function |
|---|---|---|---|
| WL0 to WL15 | Metal3 | full width, one in each 1.60 um row above y = 34.01 um | wordlines, row 0 nearest the periphery |
| PCHB | Metal3 | full width, y = 29.36 um | precharge and equalize, active low |
| WE | Metal3 | full width, y = 26.45 um | write enable |
| SAE | Metal3 | full width, y = 20.75 um | sense enable |
| DC | Metal4 | bottom edge, x = 0.80 um | gate of MNDL, which pulls BL low to write a zero |
| DT | Metal4 | bottom edge, x = 3.50 um | gate of MNDR, which pulls BLB low to write a one |
| SO, SOB | Metal2 | bottom edge, x = 1.71 and 2.59 um | sense amplifier outputs |
| BL, BLB | Metal2 | x = 0.43 and 3.87 um, y = 24 um | bitlines, labelled on their tracks inside the column |
| VSS, VDD | Metal4 | straps at x = 1.50 and 2.80 um, full height | supplies |

DT and DC are both low on a masked bit, so neither bitline is pulled and the selected cell keeps its value.

## Sense amplifier

The sense amplifier is drawn as its left half, which is placed once as drawn and once mirrored about the column's
vertical centre line. The mirror exchanges BL and BLB, XL and XR, and SO and SOB, so each device and wire of one
side has its image on the other. The tail, the SAE connection and the shared supply contacts lie on the centre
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
x = 2.59 um, mirror images of each other. The Metal4 straps at x = 1.50 um (VSS) and 2.80 um (VDD) are mirror
images too, and so are DC and DT, which pass the amplifier on Metal4 outside the straps.

The latch pull-up strip has no dummies. The resets at its ends keep the length of diffusion alike for MPL and
MPR. Dummies with every terminal on SO or SOB were tried first, and the extraction then gave SOB 0.30 um2 more
junction than SO (doc/notes/mirrored-sense-amplifier.md).

The array loads BL more than BLB, because the bitcell's 180 degree half puts the unshared contacts of the end
rows on BL. BLB's track therefore reaches 2.05 um further down into the sense amplifier than BL's, a length set on
the offset bench, where 0.25 um of it moves the nominal offset by about 0.12 mV.

## Write driver

The write driver is one strip of four 1 um devices across the column, drawn like the sense amplifier as a left
half and its mirror. MNWL and MNDL sit on the left, MNDR and MNWR on the right, and MNDL and MNDR share the ground
contact on the centre line, which goes straight down to the amplifier's top ground rail. Each end contact goes out
on Metal2 to its own bitline. The WE gates are contacted below the strip and taken to WE's Metal3 line. Each data
gate is contacted above the strip and taken out on Metal3 to its Metal4 track, which runs down past the sense
amplifier to its pin, DC on the BL side at x = 0.80 um and DT on the BLB side at x = 3.50 um.

The data tracks run outside the straps, 0.5 um from the strap on their side, so that a strap lies between them.
Drawn between the straps at the minimum spacing, each carried 14.3 fF of wire, 6.0 fF of it to the other, and a
write that changes the data drives one up as the other falls (note "Data tracks between the straps").

## Wire capacitance

The extraction of 2026-12-26 (`signoff extract signoff/column.toml nutsa_column`, commit 392f41c) gives the
following wire capacitance, each figure summed over every capacitor that touches the node.

| Node | Wire (fF) | Node | Wire (fF) | Difference |
|---|---|---|---|---|
| BL | 11.19 | BLB | 11.29 | 0.9 % |
| SO | 6.78 | SOB | 6.78 | 0.03 % |
| XL | 2.07 | XR | 2.08 | 0.6 % |
| DC | 5.33 | DT | 5.34 | 0.3 % |

Without its trim BLB would carry 0.08 fF less wire than BL. The trim adds 0.17 fF, so BLB carries 0.10 fF more,
which balances both that wire and the extra junction that the array's end rows put on BL. SO and SOB carry 3.44 fF of coupling to each other, most of it
from the tracks that run side by side on each half, and DT and DC 0.25 fF. Version 1 had 5.6 fF of wire on SO and
SOB each, and the cross-quad drawing of commit 1c3bd20 had 10.0 fF with 4.96 fF of coupling. The column of commit
024ea43, whose write driver was a stack along the column with its data inverter and D's route beside BL, put 11.70
and 11.74 fF on BL and BLB, and its single D track carried 10.1 fF.

## Offset

The offset bench loads SO and SOB with the output latch and 0.75 fF each for its route (benches/offset.sp). All
figures below are from the extracted column at commit 392f41c, run on 2026-12-26.

| Command | Corner | Offset (mV) | Sigma (mV) | Limit |
|---|---|---|---|---|
| `signoff sim -j 2 signoff/nutsa.toml offset --corner typical --samples 40`, no mismatch | typical | -0.059 | | within 1 mV |
| same command, 40 samples | typical | -13.30 to 12.48 | 6.30 | at most 8 mV |
| `signoff sim -j 2 signoff/nutsa.toml offset --corner fast --samples 40`, no mismatch | fast | 0.059 | | within 1 mV |
| same command, 40 samples | fast | -14.24 to 14.71 | 7.41 | at most 8 mV |

The search resolves 0.12 mV, so both nominal figures are the smallest magnitude that it can report. Since commit
7d01dc1 the search's transients step at most 20 ps (doc/notes/cpu-of-the-mask.md); the CI run of that commit gave
-0.059 mV and 6.34 mV at typical and 0.059 mV and 7.48 mV at fast on the same column. Each of the two runs took about
9 CPU minutes. The column of commit 024ea43 gave nominal offsets of 0.015 mV at typical and 0.19 mV at fast and
sigmas of 6.59 and 7.44 mV, and the column of commit 88b005c, with an input pair of 8/0.5 um and a 2 um tail, gave
6.48 mV at typical and 7.58 mV at fast (7.58 mV again with `--seed 2`). Version 1's column gave sigmas of 5.91 mV at
typical and 6.91 mV at fast in its CI run, with a nominal offset of -5.64 mV. Each device instance takes its own
length error, so the input devices are drawn as four fingers, and the latch pull-downs as one 3 um finger each, no
narrower than version 1's (doc/notes/mirrored-sense-amplifier.md). The sizes are set in
doc/notes/smaller-sense-pair.md.
