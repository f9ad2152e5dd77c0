# Error budget

Nutsa must deliver Q within 3.0 ns of the CLK edge at every corner, with every event of the access inside the 2 ns
high phase of a 250 MHz clock. The budget below splits that time among the blocks, places sense enable, the output
latch clock and the wordline cut in the high phase, and splits the bitline signal at sense enable between the sense
amplifier's offset, its kickback and margin.

Every figure here comes from the extracted column, simulated in every column position of the macro, with the
schematic of the periphery. The read-bench figures come from the CI run of `signoff run signoff/nutsa.toml` on
2026-12-25 in a fresh clone of commit d6158cc, each from the post.log of its run. Typical is tt, 1.20/1.35 V and
27 C, and slow is ss, 1.14/1.30 V and 85 C, the worse of its two temperatures for access.

## Sense timing

The wordline window opens when PCHB has risen, and two copies of it leave the control block. WLEN goes to the 16
row drivers and is the one that the cut ends. WSTART is never cut, and drives a dummy wordline driver that is always
selected, into the 32 access gates of a row and a wire estimate. SAE is taken two stages after the dummy wordline
(SAET), so it tracks the decoder, the level shifter and VDDA as the selected row does, and not a chain of
long-channel inverters. A read cuts WLEN two short stages after WSTART, which brings the wordline down just after
SAE, and a write cuts it six long stages after the dummy wordline, which keeps the window that the weak-cell write
needs. DCLK comes from the SAE gate and rises with SAE, because the output latch moves only on a falling SO or SOB.

## Access time

The steps are taken on the farthest word (row 15) in column 0, on the read whose Q bits all move.

| Step | Event that ends it | Budget (ns) | Typical (ns) | Slow (ns) |
|---|---|---|---|---|
| CLK pin to CLKI | CLKI at half VDD | 0.15 | 0.13 | 0.17 |
| CLKI to WLEN | WLEN at half VDD | 0.20 | 0.44 | 0.61 |
| WLEN to wordline | WL at half VDDA | 0.45 | 0.22 | 0.31 |
| bitline split of 120 mV | \|BL - BLB\| = 120 mV | 0.31 | 0.08 | 0.12 |
| margin against the array | SAE at half VDD | 0.25 | 0.08 | 0.10 |
| sense decision | SO or SOB at half VDD | 0.15 | 0.17 | 0.24 |
| decision to Q | Q at half VDD | 0.20 | 0.31 | 0.48 |
| CLK to Q valid | | 1.71 | 1.47 | 2.09 |

WLEN waits for PCHB, so that no wordline rises while the precharge is on, and the step from CLKI to WLEN is longer
than planned. The last step is the output latch and Q driver alone now that DCLK rises before the decision.

## Events in the high phase

| Event, from the CLK edge (ns) | Typical | Slow, 85 C | Fast, -40 C |
|---|---|---|---|
| split of 120 mV | 0.87 | 1.22 | 0.63 |
| DCLK rises | 0.90 | 1.25 | 0.66 |
| SAE rises | 0.95 | 1.32 | 0.70 |
| wordline falls through half VDDA | 0.98 | 1.36 | 0.71 |
| CLK falls | 2.00 | 2.00 | 2.00 |

Every event of the high phase ends by 1.36 ns at the slow corner.

## Bitline signal

| Part | Figure (mV) |
|---|---|
| six sigma of the sense offset | 41.5 (sigma 6.91 mV at fast, 5.91 mV at typical, 40 samples each) |
| kickback at a split of 120 mV, floating bitlines | 59 to 70 (kickback bench, slow, typical and fast) |
| smallest split at SAE over the corners | 233 at sf, 85 C |
| largest split at SAE over the corners | 312 at fs, -40 C |

The kickback bench (benches/kickback.sp) holds the column alone. Row 15 splits the bitlines by 120 mV through a
wordline pulse driven by a kit buffer on VDDA, the wordline falls, the bitlines float, and SAE fires through a kit
buffer 0.1 ns later. The kickback is the split just before SAE less the split when SO falls through half VDD. The
input pair's channel charge pulls both floating bitlines down by 0.48 to 0.64 V, and the higher one loses more, so
about half of the split is gone at the decision. The split at SAE is therefore set to at least twice six sigma of
the offset and a margin, about 120 mV, and the chain places it between 233 and 312 mV. The figures of
the kickback bench come from `signoff sim signoff/nutsa.toml kickback --corner NAME` on 2026-12-25 at commit
4e26250 (extracted column): 66.1 mV at typical, 59.4 mV at slow and 69.9 mV at fast, with common-mode dips of 564,
482 and 638 mV.

The offset bench holds its bitlines 80 mV below VDD, the mean drop of the two bitlines at SAE in the read bench at
typical.

## Split, swing and energy at every corner

The swing is the drop of the lower bitline below its level at the CLK edge when the selected wordline falls back
through half VDDA, the largest over every read and column. Energies are of both rails, over one 4 ns cycle.

| Corner | Temperature | Access (ns) | Split at SAE (mV) | Swing at the cut (mV) | Read (pJ) | Write (pJ) |
|---|---|---|---|---|---|---|
| typical | 27 C | 1.47 | 284 | 365 | 3.61 | 2.22 |
| typical | -40 C | 1.42 | 297 | 351 | 3.53 | 2.20 |
| typical | 85 C | 1.53 | 262 | 357 | 3.73 | 2.24 |
| slow | -40 C | 1.96 | 280 | 306 | 3.06 | 1.99 |
| slow | 85 C | 2.09 | 258 | 328 | 3.19 | 2.02 |
| fast | -40 C | 1.07 | 289 | 373 | 4.11 | 2.44 |
| fast | 85 C | 1.18 | 249 | 355 | 4.41 | 2.51 |
| sf | -40 C | 1.60 | 248 | 269 | 3.18 | 2.01 |
| sf | 85 C | 1.68 | 233 | 300 | 3.35 | 2.04 |
| fs | -40 C | 1.29 | 312 | 396 | 3.92 | 2.41 |
| fs | 85 C | 1.42 | 275 | 382 | 4.15 | 2.46 |

The energy row is judged at typical and 27 C, where the mean of a read and a write is 2.92 pJ
against 3.0 pJ.

## Where a read's energy goes

The read bench integrates both supplies over the windows of the read of word 15 and of the write before it, at
typical and 27 C.

| Window | Read (pJ) | Write (pJ) |
|---|---|---|
| CLK edge to the selected wordline (clock, control, decoder, shifter) | 0.42 | |
| wordline to SAE (cell current, cut, DCLK) | 0.28 | |
| SAE to CLK fall (SAE line, amplifiers, output latches, Q) | 1.32 | |
| high phase in all | 2.02 | 1.01 |
| first ns after CLK falls (bitline restore, amplifier reset) | 1.54 | |
| low phase in all | 1.60 | 1.21 |
| VDDA part of the cycle | 0.19 | 0.20 |
| cycle | 3.61 | 2.22 |

The restore is the largest part of a read, and the cell's swing is the smaller share of it. The sense pair's
kickback takes both bitlines of every column down by about half a volt (the lowest bitline of the read at typical
is at 0.40 V), so the precharge restores all 32 bitlines after every read, however early the cut. Taking out the
amplifier's inner-node resets, a third of SAE's load, saved 0.5 pJ a read on the schematic.

## Setup and hold

The setup bench (benches/setup.sp) holds the input latches, both predecoders, the timing block (control, delay
chains and dummy wordline) and the sixteen wordline drivers, each input and CLK driven through a kit buffer as in
the read bench. For each of six transitions (A from 0 to 15 and back, CEN and WEN each way) it bisects, in eight
steps over plus and minus 0.6 ns (a last step of 4.7 ps), the latest change at which the new state acts cleanly and
the earliest at which the old one does. A state acts cleanly when its wordline and WE cross half their rail no more
than 20 ps later than with settled inputs, and no other wordline or WE rises above 0.1 V. Times are taken at the
pins, from CLK's crossing to the input's. The figure is the worst transition; a negative setup means that the input
may arrive after the edge.

| Corner, at its own temperature | Setup (ns) | Hold (ns) |
|---|---|---|
| typical, 27 C | 0.014 | 0.072 |
| slow, -40 C | 0.033 | 0.099 |
| fast, 85 C | -0.001 | 0.058 |
| sf, 85 C | 0.010 | 0.088 |
| fs, -40 C | 0.015 | 0.056 |
| published, every corner | 0.10 | 0.15 |

## CPU time

The CI run of d6158cc took 50 minutes on 8 cores and 305 CPU minutes, one ngspice thread a run (its first six
minutes overlapped the end of another CI run). The times below are wall-clock times of single runs in that CI run,
taken from the files each run left, with the other runs sharing the machine.

| Bench | Runs | Median (s) | Longest (s) |
|---|---|---|---|
| pattern (two halves of 130 ns side by side, extracted column) | 6 | 1002 | 1033 |
| setup (111 transients of 2.3 ns) | 5 | 395 | 640 |
| model (block benches, 9 offset searches and 18 ns of the whole macro) | 9 | 320 | 408 |
| bist (the model's block benches at typical and ten Icarus runs) | 1 | 300 | 300 |
| read (34 ns of the whole macro, extracted column) | 14 | 180 | 273 |
| standby (operating point and 12 ns) | 2 | 192 | 246 |
| flow (the BIST from synthesis to GDS, timed at two corners) | 1 | 128 | 128 |
| offset (12 transients of the column) | 80 | 22 | 38 |
| weakwrite | 1 | 14 | 14 |
| snm and wm (two DC sweeps) | 280 | 1 | 1 |

At sf and fs the setup bench's operating points need true gmin stepping, and under the full load of CI those runs
take over 10 minutes, so the bench is given 20.

The pattern bench is the critical path. The planted faults add one standby run, ten read runs and one bist run after the rows, 12 minutes.
