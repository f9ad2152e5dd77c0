# Error budget

Nutsa must deliver Q within 3.0 ns of the CLK edge at every corner, with every event of the access inside the 2 ns
high phase of a 250 MHz clock. The budget below splits that time among the blocks, places sense enable, the output
latch clock and the wordline cut in the high phase, and splits the bitline signal at sense enable between the sense
amplifier's offset and margin.

Every simulated figure here comes from the schematic, with the bitline and wordline wire loads estimated as the
kit's cparasitic, because the column is not drawn yet. All figures come from the read bench in the CI run of
`signoff run signoff/nutsa.toml` on 2026-12-25, in a fresh clone of commit 2254b96: the typical figures at 27 C, the
slow figures at the slow corner (ss, 1.14/1.30 V) and 85 C, the worse of its two temperatures for access. The read
bench prints each step as it measured it (post.log of the run).

## Access time

The steps are taken on the farthest word (row 15) in column 0, on the read whose Q bits all move.

| Step | Event that ends it | Budget (ns) | Typical (ns) | Slow (ns) |
|---|---|---|---|---|
| CLK pin to CLKI | CLKI at half VDD | 0.15 | 0.13 | 0.18 |
| CLKI to WLEN | WLEN at half VDD | 0.20 | 0.38 | 0.52 |
| WLEN to wordline | WL at half VDDA | 0.45 | 0.17 | 0.25 |
| bitline split of 120 mV | \|BL - BLB\| = 120 mV | 0.31 | 0.06 | 0.10 |
| chain margin against the array | SAE at half VDD | 0.25 | 0.29 | 0.37 |
| sense decision | SO or SOB at half VDD | 0.15 | 0.21 | 0.29 |
| decision to Q | Q at half VDD | 0.20 | 0.33 | 0.49 |
| CLK to Q valid | | 1.71 | 1.57 | 2.19 |

The step from CLKI to WLEN is longer than planned, because WLEN waits for PCHB so that no wordline rises while the
precharge is on. The wordline itself rises faster than planned and makes up for it. The cell also splits the
bitlines faster than the plan assumed, because the sense pair's gates add little more than their overlap
capacitance until SAE fires. The last step is set by DCLK, which comes after the decision.

## Events in the high phase

| Event, from the CLK edge | Typical (ns) | Slow (ns) |
|---|---|---|
| SAE rises | 1.03 | 1.41 |
| DCLK rises | 1.36 | 1.91 |
| wordline falls through half VDDA | 1.44 | 2.01 |
| CLK falls | 2.00 | 2.00 |

At the slow corner the wordline falls 10 ps after CLK does, and the plan's aim of ending every event of the high
phase by 1.7 ns is missed. No access goes wrong, because the input latches open only after CLKI falls, and CLKI also
ends WLEN. The chain's stages are to be shortened before the corners count as closed, since its margin at the slow
corner (0.37 ns beyond the 120 mV point) leaves room.

The delay chain taps SAET, CUTT and DCLKT after 4, 6 and 8 of its 8 inverters. CUTT ends WLEN, so the wordline is
cut before DCLK opens the output latches. The output latch moves only on a falling SO or SOB, so DCLK needs no lead
over SAE. When CLK falls, SAE and DCLK fall with CLKI, and PCHB falls once WE and WLEN are low.

## Bitline signal

| Part | Budget (mV) | Figure (mV) |
|---|---|---|
| six sigma of the sense offset | 39 | 37 (sigma 6.24 mV, 40 samples at typical) |
| kickback and coupling | 10 | 57 at typical, 61 at fast (kickback bench, floating bitlines) |
| chain tracking margin | 71 | |
| split at SAE, target at sf and 85 C | 120 | 691 at sf and 85 C |

The specification's floor is 50 mV at every corner. The worst split of the CI run is 494 mV, at the slow corner and -40 C.

## Kickback

The kickback bench (benches/kickback.sp) holds the column alone. Row 15 is read through a wordline driven by a kit
buffer on VDDA, and the wordline's pulse is searched so that the bitlines split by 120 mV. The wordline then falls,
the bitlines float, and SAE fires through a kit buffer 0.1 ns later. The kickback is the split just before SAE
(SAE at a tenth of VDD) less the split when SO falls through half VDD. The common-mode dip is the fall of the
bitlines' mean over the same interval.

| Corner | Split before SAE (mV) | Split at the decision (mV) | Kickback (mV) | Common-mode dip (mV) | SAE to decision (ns) |
|---|---|---|---|---|---|
| typical, 27 C | 119.1 | 62.1 | 57.0 | 562 | 0.171 |
| slow, -40 C | 120.2 | 67.4 | 52.7 | 469 | 0.199 |
| fast, 85 C | 118.9 | 58.0 | 60.9 | 645 | 0.158 |

The figures come from `signoff sim signoff/nutsa.toml kickback --corner NAME` on 2026-12-25, on the schematic with
the estimated bitline wire. The kickback is about six times its budget. The gates of the input pair, 8/0.5 um each,
couple each floating bitline to the tail, so the falling tail drags both bitlines down by about half of VDD, and the
higher bitline, whose device conducts more, loses more. In the read bench's present timing the wordline stays on
past the decision and the split at SAE is several hundred millivolts, so no read fails there.

## Setup and hold

The setup bench (benches/setup.sp) holds the input latches, both predecoders, the control block, the delay chain
and the sixteen wordline drivers, each input and CLK driven through a kit buffer as in the read bench. For each of
six transitions (A from 0 to 15 and back, CEN and WEN each way) it bisects, in eight steps over plus and minus
0.6 ns (a last step of 4.7 ps), the latest change at which the new state acts cleanly and the earliest at which the
old one does. A state acts cleanly when its wordline and WE cross half their rail no more than 20 ps later than with
settled inputs, and no other wordline or WE rises above 0.1 V. Times are taken at the pins, from CLK's crossing to
the input's. The figure is the worst transition; a negative setup means that the input may arrive after the edge.

| Corner, at its own temperature | Setup (ns) | Hold (ns) |
|---|---|---|
| typical, 27 C | 0.014 | 0.072 |
| slow, -40 C | 0.033 | 0.099 |
| fast, 85 C | -0.001 | 0.058 |
| sf, 85 C | 0.015 | 0.088 |
| fs, -40 C | 0.015 | 0.061 |
| slow, 85 C (signoff sim, 2026-12-24) | 0.037 | 0.104 |
| published, every corner | 0.10 | 0.15 |

The first five lines come from the CI run of 2026-12-25, the sixth from a run of the bench by `signoff sim`; all are from the
schematic. The published figures leave 0.063 ns of setup and 0.046 ns of hold at the worst corner found.

## CPU time

Each bench ran on one core. The times are wall-clock times of single runs from `signoff sim` at typical, with other
runs sharing the machine.

| Bench | One run (s) | Runs in CI |
|---|---|---|
| read (30 ns of the whole macro) | 215 | 11 |
| pattern (two halves of 130 ns side by side) | 540 | 6 |
| standby | 91 | 1 |
| setup (111 transients of 2.3 ns, alone on the machine) | 330 | 5 |
| weakwrite (two 3-sigma cells in the column) | 16 | 1 |
| offset (12 transients of the column) | 16 | 40 |
| snm and wm (two DC sweeps) | under 1 | 80 and 40 |

The whole CI run of 2026-12-25 took 30 minutes on 8 cores, nearly all of it (1803 s) the sign-off of the rows.
