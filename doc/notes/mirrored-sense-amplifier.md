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
The first mirrored drawing (commit 1c3bd20) missed the offset row at fast, with a sigma of 8.92 mV over 40 samples (`signoff sim -j 2
signoff/nutsa.toml offset --corner fast --samples 40`) and 8.55 mV with `--seed 2`, against 6.91 mV for version
1's column in its CI run and 6.29 mV for the schematic with the same command and `--schematic`. At typical it was
7.65 mV, inside the limit of 8 mV, against 5.91 mV.

The first hand runs looked at the loads. Five samples of the first fast run, each with its own draws kept and one
load taken out of the extracted netlist, changed the offset by small amounts only.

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
that these terms are large.

## Length errors and the fingering
The kit's mismatch library gives every device instance a length error of 2 nm and a width error of 4 nm, neither
scaled by area. The width error of a device drawn as n fingers grows with the square root of n relative to its
total width, but its length error shrinks by the same factor, because the fingers' errors average. At L = 0.5 um
the length term is the larger one, so fewer and wider fingers make the offset worse.

The weight of each error was measured at fast without mismatch on the extracted column of commit 43dab80, with a
10 mV source in series with one gate or with one instance's L or W changed by one sigma, and on the schematic for
the threshold. The extracted column then had one instance of every device.

| Device | Threshold, extracted (mV per mV) | Threshold, schematic | Threshold sigma (mV) | L + 2 nm (mV) | W + 4 nm (mV) |
|---|---|---|---|---|---|
| MINL, 8 um finger | 1.00 | 1.00 | 1.95 | 2.02 | 0.06 |
| MNL, 3 um finger | 1.36 | 1.17 | 3.18 | 1.70 | 0.29 |
| MPL | 0.13 | 0.08 | 2.20 | 0.91 | |
| MRSOB | 0.01 | 0.04 | 3.05 | 1.26 | |

The latch pull-downs set most of the offset. After a decision XL and XR are charged through MNL and MNR to a
threshold below SO and SOB, so a pull-down's threshold error also shifts the state that the next decision starts
from. The one 8 um input finger carries a length term as large as its threshold term. From these weights the sigma
at fast is about 8.0 mV with one 8 um input finger, between the 7.27 and 8.47 mV of its two 40-sample runs, and
about 7.6 mV with four 2 um fingers. The mobility term was not measured. MNL's threshold weight is 1.36 on the
extracted column against 1.17 on the schematic, and only 0.06 of that goes with the wire (1.30 with every
extracted wire capacitor removed), so the rest is not traced.

Wire does not explain the sigma. With every extracted wire capacitor removed, eight samples of the fast run of
commit 43dab80 (2, 4, 8, 16, 32, 33, 39, 40) moved by 0.1 to 1.0 mV, and with the SO to SOB coupling alone removed
their offsets shrank by 5 to 17 %. These are hand runs of the signoff deck on copies of that run's netlists.

## Trials
Every figure is from the extracted column, with the commands of doc/column.md.

| Commit | Drawing | Nominal, typical and fast (mV) | Sigma, typical (mV) | Sigma, fast (mV) |
|---|---|---|---|---|
| 1c3bd20 | cross-quad of 1.5 um pull-down fingers, one 8 um input finger | 0.015, -0.015 | 7.65 | 8.92, 8.55 with `--seed 2` |
| 43dab80 | one 3 um pull-down finger, one 8 um input finger | 0.25, 0.25 | 7.09 | 8.47, 7.27 with `--seed 2` |
| 88b005c | one 3 um pull-down finger, four 2 um input fingers | 0.19, 0.25 | 6.48 | 7.58, 7.58 with `--seed 2` |

The two seeds of commit 43dab80 differ by 1.2 mV, which is about what 40 samples allow (a standard error of 11 %
of the sigma), so a change of less than 1 mV between two drawings is not resolved by one run each.

Commit 88b005c meets both rows, with 6.48 mV at typical and 7.58 mV at fast, and keeps the nominal offset within
0.25 mV. The fast figure is above the aim of 7 mV. The remaining levers are the pull-downs and resets, whose
length terms could only shrink with narrower fingers than version 1's.
