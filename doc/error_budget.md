# Error budget

Nutsa must deliver Q within 3.0 ns of the CLK edge at every corner, with every event of the access inside the 2 ns
high phase of a 250 MHz clock. The budget below splits that time among the blocks, places sense enable, the output
latch clock and the wordline cut in the high phase, splits the bitline signal at sense enable between the sense
amplifier's offset, its kickback and margin, and sets the energy of a read and a write term by term.

Every figure here comes from the extracted column, simulated in every column position of the macro, with the
schematic of the periphery, unless it says otherwise. The figures of the tables come from the CI run of commit f4efe0f (`.ci/run` in a fresh clone with an empty HOME, 2026-12-25), whose nutsa.toml part was stopped after its rows to rerun it on commit 5bb89d3, each from the
post.log of its run. Typical is tt, 1.20/1.35 V and 27 C, and slow is ss, 1.14/1.30 V and 85 C, the worse of its
two temperatures for access.

## Sense timing

The selected row and a replica row rise together. WLEN starts from the enable, through one AOI gate that also takes
the read cut, and goes to the 16 row drivers. WSTART, the twin of the window's gate that is never cut, drives the
replica row: a row driver of the same device table (nutsa_rowrep, which brings out its output stage's gate Y) into
32 access gates on tied-off cells and 40 fF of row wire, less the SAE gate that it drives. It is selected on reads
only.

SAE is the replica row's wordline DWL through a NAND with the read enable and the SAE driver, so it follows the
decoder's last gate, the level shifter, VDDA and the row's load at every corner. The read cut is launched from the
replica driver's Y, which falls only once the replica's shifter has turned, so the selected row, whose shifter
turns with it, always rises whole. The cut then runs through the WLEN gate, the row's NAND3 and both shifter stages,
and reaches the row 90 to 130 ps after SAE at typical and slow. DCLK rises with SAE from the same NAND.

A write's window waits for the precharge to be off, as WE does, so the write drivers lead the row by about 0.2 ns,
and its cut comes five long-channel stages after PCHB. The precharge starts again only once WLEN, WE and SAE are
low, so the sense amplifiers reset before the bitlines are restored.

## Access time

The steps are taken on the farthest word (row 15) in column 0, on the read whose Q bits all move. The budget is
that of the version 2 plan at the slow corner and 85 C.

| Step | Event that ends it | Budget (ns) | Typical (ns) | Slow, 85 C (ns) |
|---|---|---|---|---|
| CLK pin to CLKI | CLKI at half VDD | 0.20 | 0.125 | 0.175 |
| CLKI to WLEN | WLEN at half VDD | 0.25 | 0.253 | 0.351 |
| WLEN to wordline | WL at half VDDA | 0.30 | 0.237 | 0.334 |
| wordline to SAE | SAE at half VDD | 0.22 | 0.112 | 0.163 |
| sense decision | SO or SOB at half VDD | 0.26 | 0.165 | 0.231 |
| decision to Q | Q at half VDD | 0.30 | 0.193 | 0.302 |
| between the measuring points | | 0.06 | 0.048 | 0.060 |
| named margin | | 0.10 | | |
| CLK to Q valid | | 1.69 | 1.134 | 1.623 |

CLKI to WLEN is over its budget at slow by 0.10 ns. WLEN no longer waits for PCHB, but the enable NOR stays light
because it shares CLKB with the clock inverter that closes the input latches (doc/notes/enable-gate-and-the-data-
hold.md). The shorter wordline-to-SAE step pays for it, and the whole is within the design's aim of 1.60 ns by 23
ps. Q follows the decision by 0.302 ns at slow and 85 C, 2 ps over its 0.30 ns budget (version 1: 0.48 ns).

## Events in the high phase

| Event, from the CLK edge (ns) | Typical | Slow, 85 C |
|---|---|---|
| split of 120 mV | 0.686 | 0.967 |
| DCLK rises | 0.703 | 0.985 |
| SAE rises | 0.728 | 1.023 |
| read wordline falls through half VDDA | 0.821 | 1.148 |
| write wordline falls through half VDDA, before CLK falls | 0.808 ahead | 0.319 ahead |
| CLK falls | 2.00 | 2.00 |

PCHB stands 292 mV or more above VDD - 0.3 V when the selected row reaches half VDDA, at every corner.

## Sense amplifier: pair, latch, dip and offset

The offset is the root sum of squares of each device's threshold and length errors, each weighted by how far it
moves the decision. The weights were measured at fast on the extracted column, one error of one sigma at a time
(hand runs of the offset bench on copies of the netlists, 2026-12-25). The kit's threshold mismatch is 3.9 mV um
for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, and its length error 2 nm a device, which the input pair's four
fingers a side average down by half.

| Device, one side | Size (um) | Threshold sigma (mV) | Weight | Offset from threshold (mV) | From length (mV) |
|---|---|---|---|---|---|
| input MINL | 8/0.5, four fingers | 1.95 | 1.00 | 1.95 | 1.01 |
| latch pull-down MNL | 3/0.5 | 3.18 | 1.36 | 4.33 | 1.70 |
| latch pull-up MPL | 2/0.5 | 2.20 | 0.13 | 0.29 | 0.91 |
| output reset MRSO | 2/0.26 | 3.05 | 0.01 | 0.03 | 1.26 |
| one side, root sum of squares | | | | 5.38 | |
| both sides | | | | 7.61 | |

The 40-sample runs give 7.58 mV at fast and 6.48 mV at typical on the extracted column (commit 88b005c, `signoff
sim signoff/nutsa.toml offset --corner fast --samples 40`, and typical). The latch pull-down's threshold is the
largest term. A smaller latch (2/0.5 and 1/0.5 um) would save 10 % of a column's charge a read, about 0.2 pJ, but
would raise the pull-down's term to 5.3 mV and the sigma to about 8.9 mV. Halving the pair (4/0.5 um) would take the
kickback from 605 to 529 mV and save 6 % of the charge, and would raise the sigma to about 8.1 mV. Both figures of
charge and dip are from the kickback bench's column with the devices scaled in its extracted netlist (typical,
hand runs). Neither fits under the 8 mV limit, so the pair and latch keep version 1's sizes, and the design's aim of
7 mV at fast is missed by 0.58 mV.

The split at SAE must cover what the kickback takes before the decision and six sigma of the offset: 59 to 70 mV at
a 120 mV split (kickback bench, version 1) and 45.5 mV, about 116 mV in all. The smallest split at SAE over the
corners is given below.

## Split, swing, dip and energy at every corner

The split is taken when SAE rises, the swing when the selected row falls back through half VDDA (the drop of the
lower bitline from its level at the CLK edge), and the dip is the fall of the bitlines' common mode from SAE to CLK
falling, each the worst over every read and column. The wordline figure is the lowest over the reads. Energies are
of both rails over one 4 ns cycle. CI run of commit f4efe0f; commit 5bb89d3 changed only the buffer of WEN into the
window gate, and its runs at typical, slow and 85 C and fs and 85 C moved no figure here by more than 1 %.

| Corner | Temp. | Access (ns) | Split at SAE (mV) | Wordline at SAE (% of VDDA) | Swing less split (mV) | Dip (mV) | Read (pJ) | Write (pJ) |
|---|---|---|---|---|---|---|---|---|
| typical | 27 C | 1.134 | 216 | 95.8 | 373 | 668 | 3.81 | 2.15 |
| typical | -40 C | 1.087 | 217 | 96.4 | 381 | 655 | 3.75 | 2.14 |
| typical | 85 C | 1.183 | 212 | 95.7 | 389 | 684 | 3.90 | 2.17 |
| slow | -40 C | 1.523 | 206 | 97.7 | 339 | 581 | 3.26 | 1.93 |
| slow | 85 C | 1.623 | 204 | 97.0 | 335 | 607 | 3.35 | 1.96 |
| fast | -40 C | 0.811 | 217 | 96.0 | 435 | 726 | 4.33 | 2.37 |
| fast | 85 C | 0.904 | 195 | 95.4 | 463 | 749 | 4.57 | 2.44 |
| sf | -40 C | 1.219 | 209 | 98.1 | 392 | 605 | 3.36 | 1.95 |
| sf | 85 C | 1.292 | 199 | 97.5 | 409 | 636 | 3.49 | 1.97 |
| fs | -40 C | 0.992 | 232 | 94.5 | 352 | 704 | 4.16 | 2.33 |
| fs | 85 C | 1.104 | 222 | 92.2 | 362 | 719 | 4.33 | 2.38 |

The energy row is judged at typical and 27 C, where the mean of a read and a write is 2.981 pJ against 3.0 pJ.
The split stays between 195 and 232 mV, inside the design's window of 100 to 250 mV and above the 116 mV that the
kickback and six sigma of the offset take. The row stands at 95 % of VDDA or more when SAE fires everywhere but at
fs, where the driver's slow PMOS raises it last. The swing exceeds the split by far more than the 50 mV aimed at,
because the cut must wait for the row to reach VDDA and the row's fall takes the WLEN gate, its NAND3 and both
shifter stages (doc/notes/swing-at-the-cut.md). Both rows stand in signoff/pending.

With VDDA tied to VDD the access at slow, 85 C and 1.14 V is 1.663 ns and the reads at sf, -40 C and 1.26 V have no
error (read bench, `signoff sim signoff/nutsa.toml read`, 2026-12-25, before a write's window moved to the
precharge). The weak-cell writes there have no error, with 0.127 ns of slack (weak-write bench on commit 5bb89d3's
design). The CI run checks the same rows. The boost's gain at typical has not been run (signoff/pending).

## Where a read's energy goes

The read bench integrates both supplies over the windows of the first read of word 15 and of the write before it,
at typical and 27 C (CI run of commit f4efe0f).

| Window | Read (pJ) | Write (pJ) |
|---|---|---|
| CLK edge to the selected wordline (clock, control, decoder, shifter, replica row) | 0.47 | |
| wordline to SAE (cell current, read cut, DCLK) | 0.33 | |
| SAE to CLK fall (SAE line, amplifiers, output latches, Q) | 1.29 | |
| high phase in all | 2.08 | 1.02 |
| low phase (amplifier reset, then bitline restore) | 1.73 | 1.13 |
| VDDA part of the cycle | 0.32 | 0.15 |
| cycle | 3.81 | 2.15 |

A run with each block on its own supply (timing block, row decoder, input and output latches, columns), against
version 1 at the same point, first showed the columns 0.30 pJ a read higher, the timing block 0.22 pJ and the
replica row's VDDA 0.12 pJ (hand runs of the read deck, 2026-12-25). The precharge now waits for SAE, which took
0.24 pJ off a read, and the replica row fires on reads only. A read's VDDA energy is the selected row and the
replica row, about 0.1 pJ each. The rest of a read is the sense amplifiers: about 75 fC of VDD charge a column, of
which the latch devices' gate load on SO and SOB is the largest part (see above), and the kickback's restore.

## Setup and hold

The setup bench (benches/setup.sp) holds the input latches, both predecoders, the timing block (control, write
chain and replica row) and the sixteen wordline drivers, each input and CLK driven through a kit buffer as in the
read bench. For each of six transitions (A from 0 to 15 and back, CEN and WEN each way) it bisects, in eight steps
over plus and minus 0.6 ns, the latest change at which the new state acts cleanly and the earliest at which the old
one does. A state acts cleanly when its wordline and WE cross half their rail no more than 20 ps later than with
settled inputs of that state, and no other wordline or WE rises above 0.1 V. Times are taken at the pins.

| Corner, at its own temperature | Setup (ns) | Worst pin | Hold (ns) |
|---|---|---|---|
| typical, 27 C | 0.057 | WEN rising | 0.072 |
| slow, -40 C | 0.162 | WEN rising | 0.099 |
| sf, 85 C | 0.043 | WEN rising | 0.088 |
| published, every corner | 0.10 | | 0.15 |

Typical and slow are from `signoff sim signoff/nutsa.toml setup --corner typical|slow` on 2026-12-25, typical before
and slow and sf after the WEN buffer of commit 5bb89d3. The setup of WEN rising misses the published 0.10 ns at the
slow corner: a read's window now starts at the enable, so the latched WEN must reach the window gate first. It
stands in signoff/pending with its fix.

## CPU time

The CI run of commit 5bb89d3 took 48 min 50 s on 8 cores and 246 CPU minutes (14,742 s of user and system time,
/usr/bin/time over .ci/run): 29 minutes of rows in nutsa.toml (1738 s as signoff printed), under a minute for
column.toml, and 20 minutes of planted faults (1180 s). Version 1's run took 50 minutes and 305 CPU minutes. The
plan's ceiling of 300 CPU minutes is met, its aim of 220 is not. Every simulation now uses KLU.
