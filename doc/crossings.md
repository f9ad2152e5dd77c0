# Crossings

The sign-off corners of Nutsa pair each process with its own supplies, temperature and cap corner, and every row
is judged there. The specification's ranges allow more. VDD may be anywhere from 1.14 to 1.26 V and VDDA from 1.30
to 1.40 V with at least 0.12 V above VDD, the temperature from -40 to 85 C, and the wire loads of either cap corner
may come with any process. The crossings below are the points of those ranges at which a block is expected to be at
its weakest. Each block's shortest bench is run once at every crossing by `make crossings`, outside CI.

| Crossing | Process | Cap | Temperature | VDD/VDDA (V) | Case |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | -40 C | 1.14/1.30 | slowest devices on the lowest supplies |
| fast_hot_low | ff | bcs | 85 C | 1.14/1.40 | largest boost on fast access devices, hot, for read stability and leakage |
| fs_hot_low | fs | bcs | 85 C | 1.14/1.40 | largest boost on fast NMOS against slow pull-ups |
| ff_wcs | ff | wcs | 85 C | 1.26/1.40 | heaviest bitline against a fast delay chain (sense timing) |
| fs_wcs | fs | wcs | -40 C | 1.26/1.40 | heaviest bitline against a fast delay chain, fs |
| ss_bcs | ss | bcs | -40 C | 1.14/1.30 | lightest bitline against a slow chain (the wordline cut) |

The last three keep the temperature and supplies of the fast, fs and slow corners and change only the cap corner,
which scales the kit's cparasitic wire loads by 0.9 (bcs) or 1.1 (wcs).

## Running them

The locked corners can't be changed, so crossings/nutsa.toml includes signoff/nutsa.toml and adds the three mixed
corners ff_wcs, fs_wcs and ss_bcs. `signoff sim` takes it as it takes the sign-off configuration, and the decks at
ff_wcs load the kit's mos_ff models with cap_wcs. The file lies outside signoff/, so CI's `signoff run` on
signoff/*.toml never reads it.

crossings/run.py runs, two at a time,

    signoff sim crossings/nutsa.toml BENCH -j 1 --corner CORNER --at temp=T --at vdd=V --at vdda=VA

for the benches snm, wm, offset, setup, weakwrite, standby and read at every crossing, and writes
build/crossings/summary.md from the table that each run leaves. The whole point is given with `--at`, because a
row's own temperatures and supplies would otherwise add runs. The offset deck holds the column alone with its
wordlines low and never uses VDDA, and signoff refuses a `--at vdda` for it, so that bench keeps the corner's VDDA,
which is the crossing's. The rows with mismatch samples (snm, wm, offset) take their 40 samples with signoff's
fixed seeds, and every ngspice run is single-threaded. The target exits non-zero when any run does.

With `--corner`, `signoff sim` judges every row of a bench at the crossing, also the rows that the specification
states at one corner only (energy at typical and 27 C, standby and snm at fast). A miss of such a row elsewhere is
recorded below but is no breach of the specification.

## Rows of the project's own

Every figure on this page comes from the circuits of commit d1656e4, before the sense timing was repaired and
before the column was drawn. The three crossing rows, with the rows offset_fast and standby_boost that these runs
led to, are judged on the present design by every CI run, and the README gives their figures. The table of
`make crossings` has not been run again on the present design.

The three crossing rows in signoff/nutsa.toml were run once at each of their points by `signoff sim
signoff/nutsa.toml BENCH --corner CORNER --at temp=T --at vdd=V --at vdda=VA` on 2026-12-25, with the circuits and
benches of commit d1656e4, from the schematic.

| Row | Corner | Temperature | VDD/VDDA (V) | Figure | Limit |
|---|---|---|---|---|---|
| snm_crossing | fast | -40 C | 1.14/1.40 | 149.4 mV | at least 20 mV |
| snm_crossing | fast | 85 C | 1.14/1.40 | 127.4 mV | at least 20 mV |
| snm_crossing | fs | -40 C | 1.14/1.40 | 144.1 mV | at least 20 mV |
| snm_crossing | fs | 85 C | 1.14/1.40 | 123.7 mV | at least 20 mV |
| read_crossing_boost | fast | 85 C | 1.14/1.40 | 0 errors | 0 |
| read_crossing_boost | fs | 85 C | 1.14/1.40 | 0 errors | 0 |
| read_crossing_write | sf | -40 C | 1.26/1.38 | 0 errors | 0 |

The noise margin is the mean minus 3 sigma of 40 samples. The read errors count wrong Q bits, cells changed between
the two reads of a word and misfires in the deselected cycle.

## Run of 2026-12-25

| Run | Command | Started (UTC) | Commit |
|---|---|---|---|
| A | `make crossings` | 2026-12-25 06:54 | 2dbfd10 |
| B | `python3 crossings/run.py offset` | 2026-12-25 07:23 | 4fb0153 |

Run A found every offset run refused for its `--at vdda`, and run B repeated the offset bench alone after
crossings/run.py stopped giving it. The circuits and benches are the same in both commits, and the tree of run B
held uncommitted edits to README.md and doc/design_review.rst only. Every figure comes from the schematic, with
estimated bitline and wordline wire loads.

| Bench | Figure | Limit | slow_cold | fast_hot_low | fs_hot_low | ff_wcs | fs_wcs | ss_bcs | Run |
|---|---|---|---|---|---|---|---|---|---|
| setup | setup time (ns) | at most 0.10 | 0.033 | 0.010 | 0.026 | -0.001 | 0.015 | 0.033 | A |
| setup | hold time (ns) | at most 0.15 | 0.099 | 0.065 | 0.078 | 0.058 | 0.061 | 0.099 | A |
| read | access time (ns) | at most 3.0 | 1.91 | 1.55 | 1.84 | 1.36 | 1.31 | 1.92 | A |
| read | bitline split at SAE (mV) | at least 50 | 494 | 911 | 939 | 865 | 721 | 544 | A |
| read | errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | A |
| read | energy (pJ) | at most 3.0 at typical | 2.49 | 2.74 | 2.62 | 3.45 | 3.16 | 2.43 | A |
| standby | standby current (uA) | at most 5 | 0.036 | 1.30 | 0.33 | 1.40 | 0.049 | 0.036 | A |
| offset | offset sigma (mV) | at most 8 | 4.70 | 7.47 | 7.13 | 8.05 | 5.78 | 4.72 | B |
| weakwrite | weak-cell errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | A |
| snm | noise margin, mean minus 3 sigma (mV) | at least 20 | 197.5 | 127.4 | 123.7 | 182.5 | 211.8 | 197.5 | A |
| wm | write margin, mean minus 3 sigma (mV) | at least 0 | 494.0 | 475.2 | 507.0 | 450.4 | 524.1 | 494.0 | A |

Every row was met at every crossing but two. The offset sigma was 8.05 mV at ff_wcs, above the 8 mV of the
offset row. The sign-off judges that row at typical only, where its 40 samples gave 6.24 mV in the CI run of
2026-12-25. A run of the same bench at the fast corner itself (`signoff sim signoff/nutsa.toml offset -j 2 --corner
fast`, 2026-12-25, commit e3c5194, schematic) gave 8.05 mV as well, so the miss comes with ff devices at 1.26 V and
85 C and not with the wire loads. It is lower at the lower VDD, 7.47 mV at fast_hot_low. This case is not mended
yet and stands as a miss.

The other miss is the energy row, which the specification states at typical and 27 C. Its figure rises with VDD
and was 3.45 pJ at ff_wcs and 3.16 pJ at fs_wcs, both at 1.26 V.

The read bench applies the published setup and hold at the pins through a clock buffer allowance taken at
typical, so at the crossings it gave up to 0.107 ns of setup (slow_cold) and 0.153 ns of hold (fs_wcs). The setup
bench needs no more than 0.033 ns and 0.099 ns at the same crossings, so the reads did not depend on the extra
time. The wordline fell through half VDDA 1.75 ns after the CLK edge at slow_cold and ss_bcs, well before CLK
falls. At fs_wcs, with the earliest sense enable (0.87 ns after the edge), the split at SAE was still 721 mV.
At slow_cold and ss_bcs the setup bench's bisection ends on the same steps, so their setup and hold are equal,
while their wordline delays differ by 2 ps.
