# Offset of the mirrored sense amplifier

## Symptom
The first mirrored drawing had a 0.13 um dummy outside MPL and another outside MPR in the pull-up strip, each with
every terminal on SOB or SO. Although every device and wire had its mirror image, the offset bench on the extracted
column with no mismatch (`signoff sim -j 2 signoff/nutsa.toml offset --corner typical,fast --samples 0`,
2026-12-25) gave 2.33 mV at typical and 2.94 mV at fast. A dummy with its gate on VDD and both diffusions on SOB
had failed the comparison before that (42 sg13_lv_pmos in the layout against 40 in the schematic), because only a
device with every terminal on one net is dropped.

## Cause
Where a device's source and drain are one node, Magic's extraction gives the area of only one of its two diffusion
regions, and which one depends on the order in which it finds them. The left dummy was given its outer region
(0.68 um2, 4.68 um) and the right dummy its shared one (0.38 um2, 2.38 um), so SOB carried 0.30 um2 and 2.3 um
more junction than SO. Each dummy was also given the node's whole p diffusion again (3.57 um2, 32.86 um), which the
simulation sees as extra load on both outputs.

## Fix
The resets became the end devices of the pull-up strip, so the strip ends on supply contacts and holds no dummy.
Every device then extracted with its mirror's areas, and the offset was -1.10 mV at both corners.

Hand runs of the signoff deck on edited copies of the extracted netlist found the rest. With every wire capacitor
replaced by the mean of it and its mirror image the offset was -0.34 mV, and with the wire capacitors and every
device outside the sense amplifier removed it was -0.015 mV, the schematic's figure. The array puts the unshared
contacts of its two end rows on BL (0.09 um2 more junction than BLB), and BL had 0.14 fF more wire than BLB, most
of it coupling to D beside the write driver's data inverter. Both make BL the slower input.

BLB's track was lengthened by 2.2 um into the sense amplifier, and the offset came to 0.015 mV at typical and
-0.015 mV at fast (commit 1c3bd20). The offset moves by about 8 mV for each fF on one bitline in this bench, so any
change to the array, the write driver or the bitline tracks must be checked on the offset_nominal row. Note that
equal totals alone do not settle it: placing the latch crossover where its surroundings match its mirror's took SO
and SOB to within 0.08 % and moved the offset from -1.10 to -1.48 mV, before the bitlines were balanced.

## Offset sigma at fast
The offset row at fast is missed on the mirrored column: a sigma of 8.92 mV over 40 samples (`signoff sim -j 2
signoff/nutsa.toml offset --corner fast --samples 40`) and 8.55 mV with `--seed 2`, against 6.91 mV for version
1's column in its CI run and 6.29 mV for the schematic with the same command and `--schematic`. At typical it is
7.65 mV, inside the limit of 8 mV, against 5.91 mV.

The cause is not found. Hand runs of five samples of the first fast run, each with its own draws kept and one load
taken out of the extracted netlist, changed the offset by small amounts only.

| Taken out | Change of the offset's magnitude |
|---|---|
| coupling between SO and SOB (4.96 fF) | 2 to 10 % smaller |
| every wire capacitor on SO and SOB | 3 to 9 % smaller |
| coupling between XL and XR (2.07 fF) | up to 3 % smaller |
| input devices' drain area cut to that of version 1's four fingers | 1 to 2 % larger |

The kit's mismatch library draws a width error of 4 nm and a length error of 2 nm for each device, not scaled by
its area, so the cross-quad's 1.5 um fingers and the single 8 um input finger weigh those terms differently from
version 1's devices. Setting both errors to zero for every device in three of the five samples took their offsets
from -14.2, 20.8 and -19.7 mV to -1.6, 4.2 and -9.7 mV. That run may not keep the other draws, so it shows only
that these terms are large. The next trial is the input devices split into fingers again, as in version 1, judged with
40 samples at fast.
