# Error budget

Nutsa must deliver Q within 3.0 ns of the CLK edge at every corner, with every event of the access inside the 2 ns
high phase of a 250 MHz clock. The budget below splits that time among the blocks, places sense enable, the output
latch clock and the wordline cut in the high phase, splits the bitline signal at sense enable between the sense
amplifier's offset, its kickback and margin, and sets the energy of a read and a write term by term.

Every figure here comes from the extracted column, simulated in every column position of the macro, with the
schematic of the periphery, unless it says otherwise. The figures of the tables come from the CI run of commit
7da7a52 (`.ci/run` in a fresh clone with an empty HOME, 2026-12-26), each from the post.log of its run; the CI run
of commit 7d01dc1, whose circuits are the same, printed the same figures but the offsets, whose searches took a
coarser step (doc/notes/cpu-of-the-mask.md). Typical is
tt, 1.20/1.35 V and 27 C, and slow is ss, 1.14/1.30 V and 85 C, the worse of its two temperatures for access.
Before the mask means the CI run of commit eb16ddd, and version 2 before the read path's repair commit f429c63,
whose figures come from its own CI run and, at typical, from `signoff sim signoff/nutsa.toml read --corner typical`
on that commit.

## Sense timing

The selected row and a replica row rise together. WLEN starts from the enable, through one AOI gate that also takes
the read cut, and goes to the 16 row drivers. WSTART, the twin of the window's gate that is never cut, drives the
replica row: a row driver of the same device table (nutsa_rowrep, which brings out its output stage's gate Y) into
32 access gates on tied-off cells and a real row's wire, less the SAE gate that it drives. It is selected on reads
only.

SAE is the replica row's wordline DWL through a NAND with the read enable and the SAE driver, so it follows the
decoder's last gate, the level shifter, VDDA and the row's load at every corner. The row driver's output PMOS is
4.0/0.15 um, so words 0 and 15 stand at 95.0 % of VDDA or more when SAE fires at every corner. The read cut is
launched from the replica driver's Y, which falls only once the replica's shifter has turned, so the selected row
always rises whole, and it takes the row back through half VDDA 0.12 to 0.20 ns after SAE. DCLK rises with SAE
from the same NAND.

SAE, DCLK and the read enable end with the enable when CLK falls, no longer with the replica row's fall, so the
sense amplifiers reset and the precharge starts about 0.3 ns after CLK falls at typical. A write's window waits for
the precharge to be off, as WE does, so WE leads the row by about 0.25 ns. Its cut comes from a chain of three
stages from PCHB, each slow (0.35 um channel) only on the edge that carries the cut and fast on the edge that resets
it, so the chain is ready again within a 1 ns low phase, and the cut reaches the window gate on writes only. The
precharge starts again only once WLEN, WE and SAE are low. The window gate takes WEN from the input latch's
complement output through one inverter, so a read that follows a write sees the new WEN before the enable rises.

## Access time

The steps are taken on the farthest word (row 15) in column 0, on the read whose Q bits all move. The budget is
that of the version 2 plan at the slow corner and 85 C.

| Step | Event that ends it | Budget (ns) | Typical (ns) | Slow, 85 C (ns) |
|---|---|---|---|---|
| CLK pin to CLKI | CLKI at half VDD | 0.20 | 0.088 | 0.118 |
| CLKI to WLEN | WLEN at half VDD | 0.25 | 0.211 | 0.293 |
| WLEN to wordline | WL at half VDDA | 0.30 | 0.234 | 0.329 |
| wordline to SAE | SAE at half VDD | 0.22 | 0.089 | 0.125 |
| sense decision | SO or SOB at half VDD | 0.26 | 0.210 | 0.296 |
| decision to Q | Q at half VDD | 0.30 | 0.195 | 0.301 |
| between the measuring points | | 0.06 | 0.024 | 0.058 |
| named margin | | 0.10 | | |
| CLK to Q valid | | 1.69 | 1.049 | 1.520 |

The whole access at slow and 85 C is 1.520 ns, within the design's aim of 1.60 ns (1.526 ns before the mask, 1.623
ns before the read path's repair). CLKI now closes only the six address and control latches and comes 15 to 23 ps
earlier. Four steps are over their budget and stand in signoff/pending. CLKI to WLEN is 0.293 ns
against 0.25 ns, because the enable NOR shares CLKB with the clock inverter that closes the input latches
(doc/notes/enable-gate-and-the-data-hold.md). The wordline step is 0.329 ns against 0.30 ns with the row driver's
output PMOS at 0.15 um. The narrow tail takes the decision to 0.296 ns against 0.26 ns, and Q follows it by
0.301 ns. The wordline-to-SAE step, at 0.125 ns against 0.22 ns, pays for all four.

## Events in the high phase

| Event, from the CLK edge (ns) | Typical | Slow, 85 C |
|---|---|---|
| split of 120 mV | 0.587 | 0.821 |
| DCLK rises | 0.602 | 0.835 |
| SAE rises | 0.621 | 0.865 |
| read wordline falls through half VDDA | 0.771 | 1.069 |
| write wordline falls through half VDDA, before CLK falls | 0.975 ahead | 0.553 ahead |
| CLK falls | 2.00 | 2.00 |

PCHB stands 299 mV or more above VDD - 0.3 V when the selected row reaches half VDDA, at typical and at slow and
85 C.

## Sense amplifier: pair, tail, latch, dip and offset

The sense pair's inverted gate charge is taken from the floating bitlines when SAE fires, and the precharge puts it
back after CLK falls, so the pair's area sets most of a read's restore. Returning that charge to the bitlines before
the precharge would save nothing, because whatever lifts the channel draws the same charge from VDD. The pair's
area was set by the offset. With version 1's sizes the weights of each device's threshold error on the decision,
measured at fast on the extracted column one error of one sigma at a time (hand runs of the offset bench,
2026-12-25), were 1.00 for the input pair, 1.36 for the latch pull-down, 0.13 for the latch pull-up and 0.01 for the
output reset. The pull-down conducted from the first moment, because XL and XR start each decision a threshold
below SO and SOB and a 2 um tail pulled them down at once.

A 0.7 um tail limits the first phase's current, so the pair stays saturated while XL and XR fall and gains before
the latch turns, and the pull-down's error counts for less. The pair then shrinks to 2 um2 a side, and the pull-ups
and resets, whose weights are small, to 1 um. The kit's threshold mismatch is 3.9 mV um for sg13_lv_nmos and 2.2 mV
um for sg13_lv_pmos, and its length error 2 nm a device, so the pair keeps four fingers a side.

| Device, one side | Version 2 before (um) | Now (um) |
|---|---|---|
| input MINL | 8/0.5, four fingers | 4/0.5, four fingers |
| tail MTAIL (one) | 2/0.13 | 0.7/0.13 |
| latch pull-down MNL | 3/0.5 | 3/0.5 |
| latch pull-up MPL | 2/0.5 | 1/0.5 |
| output reset MRSO | 2/0.26 | 1/0.26 |
| gate area on SAE, one column | 1.30 um2 | 0.61 um2 |

| Figure | Version 2 before | Now | Run |
|---|---|---|---|
| offset sigma at fast, 40 samples | 7.59 mV | 7.48 mV | CI of commit 7d01dc1 |
| offset sigma at typical, 40 samples | 6.48 mV | 6.34 mV | CI of commit 7d01dc1 |
| nominal offset, typical / fast | 0.19 / 0.22 mV | -0.06 / 0.06 mV | CI |
| kickback bench at typical: common-mode dip, split lost before the decision, decision | 553 mV, 63.5 mV, 0.166 ns | 401 mV, 46.9 mV, 0.233 ns | `signoff sim -j 1 signoff/nutsa.toml kickback --corner typical`, commits f429c63 and 024ea43 |
| read at typical: dip, SAE to decision | 667 mV, 0.165 ns | 641 mV, 0.210 ns | CI |

A 1.0 um tail with the same pair gave 8.93 mV at fast on the schematic after 12 of 40 samples, and that run was
stopped (doc/notes/smaller-sense-pair.md). The "Now" column is the column redrawn for the mask, whose data gates
DT and DC run as a mirrored pair (doc/column.md). The design's aim of 7 mV at fast is missed by 0.48 mV, inside the
specification's 8 mV. The split at SAE must cover what the kickback takes before the decision and six sigma of the
offset: 46.9 mV at a 120 mV split and 44.9 mV for six sigma at fast, about 92 mV in all. The smallest split at SAE
on words 0 and 15 over the corners is 212 mV, at sf and 85 C.

## Split, swing, dip and energy at every corner

The split is taken when SAE rises, the swing when the selected row falls back through half VDDA (the drop of the
lower bitline from its level at the CLK edge), and the dip is the fall of the bitlines' common mode from SAE to CLK
falling, each the worst over the reads of words 0 and 15 and every column. Rows 1 to 14 carry more wordline wire than
the replica row, so they reach SAE with a smaller split and a lower wordline than these figures. The wordline figure
is the lowest over the reads. Energies are of both rails over one 4 ns cycle.

| Corner | Temp. | Access (ns) | Earliest Q bit (ns) | Split at SAE (mV) | Wordline at SAE (% of VDDA) | Swing less split (mV) | Dip (mV) | Read (pJ) | Write (pJ) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 27 C | 1.049 | 1.024 | 232 | 96.4 | 507 | 641 | 3.28 | 2.30 |
| typical | -40 C | 1.006 | 0.983 | 236 | 96.8 | 527 | 624 | 3.25 | 2.29 |
| typical | 85 C | 1.097 | 1.065 | 229 | 96.1 | 497 | 650 | 3.31 | 2.32 |
| slow | -40 C | 1.429 | 1.394 | 222 | 98.0 | 496 | 548 | 2.81 | 2.06 |
| slow | 85 C | 1.520 | 1.462 | 217 | 97.2 | 464 | 565 | 2.85 | 2.08 |
| fast | -40 C | 0.751 | 0.732 | 244 | 96.6 | 554 | 697 | 3.72 | 2.52 |
| fast | 85 C | 0.842 | 0.816 | 233 | 95.9 | 533 | 716 | 3.84 | 2.59 |
| sf | -40 C | 1.133 | 1.108 | 226 | 98.4 | 500 | 566 | 2.89 | 2.08 |
| sf | 85 C | 1.204 | 1.164 | 212 | 97.6 | 474 | 594 | 2.96 | 2.11 |
| fs | -40 C | 0.912 | 0.893 | 248 | 95.8 | 539 | 680 | 3.60 | 2.50 |
| fs | 85 C | 1.019 | 0.994 | 247 | 95.0 | 514 | 695 | 3.68 | 2.54 |

The energy rows are judged at typical and 27 C, where the mean of a read and a write is 2.787 pJ against the
specification's 3.0 pJ and the design's 2.7 pJ, which stands in signoff/pending (The mask, below). The split stays
between 212 and 248 mV, inside the design's window of 100 to 250 mV, and the row stands at 95.0 % of VDDA or more
when SAE fires, fs and 85 C being the lowest. Both bind at fs, from opposite sides, and the SAE driver of 10.4/5.2 um
sits between them with 2.2 mV and 0.02 % to spare (doc/notes/split-after-the-redraw.md). The earliest Q bit is the
first of any read's Q bits to cross half VDD toward its new value. The swing still exceeds the split by 464 to
554 mV against the 50 mV aimed at, because the cut must wait for the row to reach VDDA and the row's fall takes the
WLEN gate, its NAND3 and both shifter stages (doc/notes/swing-at-the-cut.md). That row stands in signoff/pending.

## Where a read's energy goes

The read bench integrates both supplies over the windows of the first read of word 15 and of the write of word 15,
at typical and 27 C. Version 2 before is commit f429c63, before the mask the CI run of commit eb16ddd, and with the
mask the CI run of commit 7da7a52.

| Window | Read: version 2 before | before the mask | with the mask | Write: version 2 before | before the mask | with the mask |
|---|---|---|---|---|---|---|
| CLK edge to the selected wordline (clock, control, decoder, shifter, replica row) | 0.47 | 0.50 | 0.46 | | | |
| wordline to SAE (cell current, read cut, DCLK) | 0.33 | 0.27 | 0.27 | | | |
| SAE to CLK fall (SAE line, amplifiers, output latches, Q) | 1.29 | 1.05 | 1.06 | | | |
| high phase in all | 2.08 | 1.82 | 1.79 | 1.02 | 1.00 | 1.13 |
| low phase (amplifier reset, then bitline restore) | 1.73 | 1.53 | 1.49 | 1.13 | 1.04 | 1.17 |
| VDDA part of the cycle | 0.32 | 0.34 | 0.34 | 0.15 | 0.16 | 0.16 |
| cycle | 3.81 | 3.35 | 3.28 | 2.15 | 2.04 | 2.30 |

All figures are in pJ. The read path's repair took 0.46 pJ off a read and 0.11 pJ off a write. The smaller pair and
tail took 0.24 pJ off the restore and 0.18 pJ off the sense window (the SAE line, SO and SOB), and the lighter
bitlines 0.06 pJ off the signal window (doc/notes/smaller-sense-pair.md). The control block that ends SAE with the
enable and lets WE lead a write's row costs 0.03 pJ of a read and 0.04 pJ of a write in its own gates, and saves
0.02 pJ of a write elsewhere (doc/notes/five-hundred-megahertz.md). A read's VDDA energy rose from 0.32 to 0.34 pJ
with the row driver's wider output PMOS.

The mask took 0.07 pJ off a read and added 0.26 pJ to a write, 0.09 pJ on the mean. A data or mask latch spends about 5.4 fJ on
its clock in each cycle that clocks it (the 32 latches and their driver took 0.17 pJ a read on the schematic when
they were clocked every cycle, doc/notes/energy-of-the-mask.md). The gated data clock spends that only on writes,
so the 16 data latches that CLKI clocked on every read before are now idle then, and the read's clock window fell by
0.04 pJ. A write pays the clock of all 32 latches and four moving nodes for each bit whose data changes (DL, DLB and
DT or DC into the write driver's 1 um gate and 5.3 fF of track), where the column's local inverter moved two. The mean is 2.787 pJ, inside the specification's 3.0 pJ and over the design's 2.7 pJ
(signoff/pending). An idle cycle costs 0.48 pJ. The rest of a read is the sense amplifiers' internal nodes and the
restore of the kickback's dip, 641 mV on both bitlines of every column. The charge of the 32 reset gates on the SAE
line was not measured apart from the rest of the sense window.

## The mask

Each bit's data latch and BWEN latch drive its mask gate, two NOR2 gates of 0.6/0.3 um, whose outputs are the write
driver's data gates: DT = NOR(BWL, DLB) pulls BLB down to write a one, DC = NOR(BWL, DL) pulls BL down to write a
zero, and both are low on a masked bit, so neither bitline moves and the cell keeps its value. DT and DC run down the
column as a mirrored pair of Metal4 tracks outside the supply straps, 5.3 fF each (doc/column.md). WE stays one line
across the 16 columns.

The 32 data and mask latches have a clock of their own, CLKD, which rises only on an enabled write. Its enable GEN
is one OAI gate from the CEN and WEN pins, NOR(CEN, WEN) while CLKDB is high, and CLKDB holds it high once the clock
has risen, so a change of WEN after the hold cannot reopen the latches during the write. CLKDB is a NAND2 of CLK and
GEN with 5 um pull-downs and CLKD a 10/5 um inverter, so the latches close within the 0.15 ns hold at slow and 85 C
(doc/notes/gated-data-clock.md). CLK carries 10.5 um of gate, 3 um before. The six address and control latches keep
CLKI, now 1.2/0.6 um for their lighter load.

The read bench writes word 15 with its odd bits masked and then word 0 with its even bits masked, each with the
complement of its word as data, and counts every cell of the two words that does not hold what the masks allow. WEN
and half of BWEN change to the first masked write one setup time before its edge, and D and BWEN change one hold
time after each edge, so the published setup and hold of D and BWEN are held at every corner and both temperature
ends. In the CI run no cell was wrong at any of the 16 points of the read bench. The mask's sixteen latches and the
data clock's driver raised the standby current at fast and 85 C from 1.392 to 1.579 uA, over the design's 1.5 uA
and inside the specification's 5 uA (doc/notes/standby-of-the-mask.md).

## Setup and hold

The setup bench (benches/setup.sp) holds the address and control latches, both predecoders, the timing block
(control with the data clock's gate, write chain and replica row) and the sixteen wordline drivers, each input and
CLK driven through a kit buffer as in the read bench. For each of six transitions (A from 0 to 15 and back, CEN and
WEN each way) it bisects, in six steps over plus and minus 0.16 ns, the latest change at which the new state acts
cleanly and the earliest at which the old one does, to 5.0 ps. A state acts cleanly when its wordline and WE cross
half their rail no more than 20 ps later than with settled inputs of that state, and no other wordline or WE rises
above 0.1 V. The wanted state must act at the far end of each search, or the run gives no figure. Times are taken
at the pins.

| Corner, at its own temperature | Setup (ns) | Worst pin | WEN rising (ns) | Hold (ns) | Worst pin |
|---|---|---|---|---|---|
| typical, 27 C | 0.055 | CEN falling | 0.039 | 0.055 | CEN falling |
| slow, -40 C | 0.089 | CEN falling | 0.073 | 0.071 | CEN falling |
| fast, 85 C | 0.035 | CEN falling | 0.024 | 0.040 | CEN falling |
| sf, 85 C | 0.070 | CEN falling | 0.053 | 0.060 | A falling |
| fs, -40 C | 0.042 | CEN falling | 0.031 | 0.048 | CEN falling |
| published, every corner | 0.10 | | | 0.15 | |

Before the mask the setup was 0.064 ns and the hold 0.063 ns at slow (CI run of commit eb16ddd, eight steps over
0.6 ns). The CEN and WEN pins now drive the data clock's enable gate as well as their latches, and CLKI's driver is
sized for six latches; the two changes were not measured apart. WEN rising, a read that follows a write, needed
0.162 ns at slow before the window gate took WEN from the latch's complement output
(doc/notes/setup-of-wen-rising.md).

D and BWEN are not swept. The read bench applies them one setup time before the edges of a write and of a masked
write and one hold time after every edge, and its masked-write and error rows hold at every corner and both
temperature ends. The setup and hold it applied at the pins, the longest over its pins, were 0.096 to 0.101 ns and
0.152 to 0.166 ns in the CI run (doc/notes/read-bench-skew.md).

## 500 MHz

The checkerboard and its inverse at 2 ns (the stretch row function_500) write and read every word with no error at
typical in the CI run, and at slow (-40 C) and fast (85 C) in `signoff sim signoff/nutsa.toml pattern --corner slow
--at tclk=2e-9` and `--corner fast` on commit 7da7a52, outside CI. Version 2 before the read path's repair gave 224
errors at typical, because the write cut's chain was still low when the next enable rose
(doc/notes/five-hundred-megahertz.md). At 250 MHz a write's row falls through half VDDA 1.02 ns after CLK rises at
typical, and at 500 MHz the enable ends a write's window as CLK falls.

## Boost off

With VDDA tied to VDD the read bench read and wrote with no error at every corner and both temperature ends (`make
boostoff`, the read bench at each corner's own VDD, run on commit eb16ddd before the mask). CI judges the mode where
it is weakest: the access at slow and 85 C and the errors at sf and -40 C with 1.26 V on both rails. In the CI run
of commit 7da7a52 these gave 1.565 ns (1.520 ns boosted) and no error, with no masked-write error either. The table
is the run on commit eb16ddd; `make boostoff` was not rerun with the mask.

| Corner | VDD = VDDA (V) | Access, -40 C / 85 C (ns) | Boosted (ns) | Split, -40 C / 85 C (mV) | Errors |
|---|---|---|---|---|---|
| typical | 1.20 | 1.050 / 1.139 | 1.023 / 1.112 | 216 / 208 | 0 |
| slow | 1.14 | 1.478 / 1.571 | 1.435 / 1.526 | 201 / 195 | 0 |
| fast | 1.26 | 0.783 / 0.874 | 0.767 / 0.855 | 229 / 218 | 0 |
| sf | 1.14 | 1.180 / 1.251 | 1.150 / 1.218 | 199 / 187 | 0 |
| fs | 1.26 | 0.950 / 1.055 | 0.925 / 1.033 | 231 / 226 | 0 |

The boost is worth 27 ps of access at typical and 43 to 45 ps at slow, and 18 mV of split at typical. SAE follows
the replica row, whose rise follows VDDA as the selected row's does, so the boost moves SAE little and widens the
split at SAE instead. With the boost the split at typical reaches 120 mV, more than the 91 mV that the kickback and
the offset take, 34 ps before SAE, but SAE must wait for the row to stand at VDDA. The boost therefore buys margin
on the split rather than speed, and its gain in access stays near the 25 ps of version 1. This stands in
signoff/pending.

## CPU time

Three CI runs on the circuits of the mask, each in a fresh clone with an empty HOME on 8 cores of the earlier
machine, printed the same figures and took 199.4 CPU minutes (commit 7da7a52, 31 min 37 s), 208.3 (commit bd78545,
documents only) and 206.2 (commit d5fc09a, the pattern bench at a looser relative tolerance), as .ci/run prints them
at its end. This session's machine is slower: the same work took 356.3 CPU minutes and 50.2 min (commit d985ed3) and,
with the third attempt's coarser steps in the offset searches (doc/notes/cpu-of-the-mask.md), 358.9 CPU minutes and
49.5 min (commit 7d01dc1). The budget of 200 CPU minutes, which lets a 2-core machine finish in about 100 of its 120
minutes, stays open in signoff/pending (ci_cpu) with its three attempts. signoff runs each bench in a folder of its
own, so each bench's share below is its run time summed over its runs (the pattern bench's two halves each), from
the times of the files in each run's folder, scaled to the measured total of the CI run of commit 7d01dc1. The
benches run side by side on 8 cores, so a share is an estimate.

| Bench | Runs | Share | CPU (min) |
|---|---|---|---|
| pattern: checkerboard and inverse, five corners at 250 MHz and typical at 500 MHz | 6, two halves each | 38 % | 136 |
| read: ten corner and temperature points, typical at 27 C, the crossings and boost off | 16 | 20 % | 74 |
| model: block benches and a transistor read, five corners and two temperature ends | 7 | 11 % | 40 |
| setup: bisections at five corners | 5 | 10 % | 36 |
| offset: 40 samples at typical and at fast, nominal at both | 82 | 9 % | 32 |
| planted faults of nutsa.toml, each on one row at one corner (302 s of the run) | 7 | 6 % | 21 |
| bist, snm, standby, flow, weakwrite, wm and column.toml | | 5 % | 20 |

The pattern bench steps at 50 ps with a relative tolerance of 3e-3 (doc/notes/pattern-step.md) and the planted
faults are judged on one run each (doc/notes/faults-on-one-run.md).
