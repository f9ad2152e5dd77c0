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

The three crossing rows in signoff/nutsa.toml (snm_crossing, read_crossing_boost, read_crossing_write), with the rows
offset_fast and standby_boost that the first crossing runs led to, are judged on the present design by every CI run,
and the README and the datasheet give their figures.

## Run of 2026-12-26 on version 2's read path

`make crossings` was run on commit 4b70058 (started 05:39 UTC), whose circuits and benches are those of the CI run
of commit eb16ddd: the smaller sense pair, the new control block, the row driver's 4.0/0.15 um output PMOS and the
output latch of version 2. The noise margin, write margin and setup benches hold no column and are schematic
figures; the rest come from the extracted column.

| Bench | Figure | Limit | slow_cold | fast_hot_low | fs_hot_low | ff_wcs | fs_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| setup | setup time (ns) | at most 0.10 | 0.064 | 0.032 | 0.043 | 0.021 | 0.027 | 0.064 |
| setup | hold time (ns) | at most 0.15 | 0.063 | 0.043 | 0.046 | 0.036 | 0.039 | 0.063 |
| read | access time (ns) | at most 3.0 | 1.435 | 0.991 | 1.226 | 0.860 | 0.931 | 1.427 |
| read | split at SAE (mV) | 100 to 250, the design's | 230 | 233 | 250 | 250 | 271 | 209 |
| read | wordline at SAE (% of VDDA) | at least 95 | 98.3 | 96.5 | 95.7 | 96.7 | 96.9 | 97.8 |
| read | errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read | energy (pJ) | at most 3.0 at typical | 2.35 | 2.59 | 2.51 | 3.13 | 2.96 | 2.34 |
| standby | standby current (uA) | at most 5 | 0.0017, not judged | 1.30 | 0.30 | 1.39 | 0.017 | 0.0017, not judged |
| offset | offset sigma (mV) | at most 8 | 5.76 | 7.19 | 7.04 | 7.42 | 6.34 | 5.76 |
| offset | nominal offset (mV) | within 1 | 0.06 | -0.06 | -0.18 | 0.06 | 0.29 | 0.06 |
| weakwrite | weak-cell errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| snm | noise margin, mean minus 3 sigma (mV) | at least 20 | 197.5 | 127.4 | 123.7 | 182.5 | 211.8 | 197.5 |
| wm | write margin, mean minus 3 sigma (mV) | at least 0 | 494.0 | 475.2 | 507.0 | 450.4 | 524.1 | 494.0 |

Every row of the specification was met at every crossing but the energy row, which the specification states at
typical and 27 C and which reaches 3.13 pJ at ff_wcs with 1.26 V. Eight of the 42 runs exited non-zero. The six
read runs missed the project's swing_at_cut row, as every sign-off corner does (signoff/pending). The two standby
runs at slow_cold and ss_bcs measured 1.7 nA, which signoff took for a figure printed without its unit's prefix
and did not judge; the standby rows are stated at the fast corner, where the current is 1.39 uA. The split at SAE
left the design's 100 to 250 mV window at fs_wcs (271 mV) and reached its edge at fs_hot_low and ff_wcs; this stands
in signoff/pending. Every other row of the project's own was met.

## Run of 2026-12-25 on the drawn column

`make crossings` was run on commit 0f3b9f9 (started 11:49 UTC), whose circuits are those of the release: the sense
timing from the dummy wordline, the drawn column extracted in all 16 positions of the macro, and the standby deck
started from its operating point. The offset bench of that commit still started each decision from the operating
point; the later deck fires the amplifier once before the searched decision, as a read stream leaves it, and gave
6.91 mV at the fast corner against 6.75 mV from the operating point. The noise margin, write margin and setup
benches hold no column and are schematic figures; the rest come from the extracted column.

| Bench | Figure | Limit | slow_cold | fast_hot_low | fs_hot_low | ff_wcs | fs_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|---|
| setup | setup time (ns) | at most 0.10 | 0.033 | 0.006 | 0.026 | -0.001 | 0.015 | 0.033 |
| setup | hold time (ns) | at most 0.15 | 0.099 | 0.065 | 0.073 | 0.058 | 0.056 | 0.099 |
| read | access time (ns) | at most 3.0 | 1.97 | 1.39 | 1.72 | 1.19 | 1.30 | 1.97 |
| read | bitline split at SAE (mV) | at least 50 | 280 | 289 | 339 | 250 | 316 | 277 |
| read | errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read | energy (pJ) | at most 3.0 at typical | 2.53 | 2.82 | 2.71 | 3.46 | 3.17 | 2.52 |
| standby | standby current (uA) | at most 5 | 0.011 | 1.26 | 0.29 | 1.36 | 0.025 | 0.011 |
| offset | offset sigma (mV) | at most 8 | 4.48 | 6.66 | 6.82 | 6.75 | 4.93 | 4.48 |
| weakwrite | weak-cell errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| snm | noise margin, mean minus 3 sigma (mV) | at least 20 | 197.5 | 127.4 | 123.7 | 182.5 | 211.8 | 197.5 |
| wm | write margin, mean minus 3 sigma (mV) | at least 0 | 494.0 | 475.2 | 507.0 | 450.4 | 524.1 | 494.0 |

Every row was met at every crossing but the energy row, which the specification states at typical and 27 C. Its
figure rises with VDD and with the heavier wires of the wcs cap corner, to 3.46 pJ at ff_wcs and 3.17 pJ at fs_wcs,
both at 1.26 V, and the two read runs there exited non-zero for it. The sense timing repair took the offset sigma
at ff_wcs from 8.05 mV (the earlier run below, schematic, with the inner-node resets) to 6.75 mV, and the split at SAE
from 494 to 939 mV down to 250 to 339 mV. The standby current at the fast crossings is that of the operating point,
1.26 and 1.36 uA.

## Earlier run

The first crossing runs (commits 2dbfd10 and 4fb0153, schematic with estimated wire loads, before the sense timing
was repaired) found the offset sigma at 8.05 mV at ff_wcs and the split at SAE between 494 and 939 mV. They led to
the offset_fast and standby_boost rows and to the sense timing repair (design review, L1 and C1).
