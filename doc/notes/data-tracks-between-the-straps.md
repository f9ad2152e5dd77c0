# Data tracks between the straps

## Symptom
The first drawing of the column for the bit-write mask ran DT and DC on Metal4 at x = 1.91 and 2.39 um, between
the ground and supply straps, each 0.21 um from its strap and 0.28 um from the other. The extraction of that
drawing, which was not committed (`signoff extract signoff/column.toml nutsa_column` on the working copy before
commit 392f41c), gave each data net 14.3 fF of wire, 6.0 fF of it to the other data net. The single D
track on the centre line of commit 024ea43 carried 10.1 fF. On a write that changes the data, one data gate rises
while the other falls, so each gate of the mask's NOR pair, sized for one write driver gate and the wire down the
column, would have driven about 20 fF.

## Cause
Both tracks run about 32 um, from the bottom edge to the write driver, at the minimum Metal4 spacing from a strap
and close to each other. The extraction gave them about 0.24 fF per um to the strap beside them and 0.19 fF per
um to each other.

## Fix
Each track was moved outside the straps, DC to x = 0.80 um and DT to its mirror image at 3.50 um, 0.5 um from the
strap on its side, so a strap lies between the two. The data gate's contact is taken out to its track on Metal3
above the write driver. The extraction of commit 392f41c gives DT 5.34 fF and DC 5.33 fF of wire, 0.25 fF of it
between them. Both drawings are mirrored pairs, and the nominal offset on the offset bench was within 0.18 mV at
typical and fast with either.
