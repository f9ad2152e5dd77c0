# A smaller sense pair and the place of SAE

## Sizing
The input pair's inverted gate charge is taken from the floating bitlines when SAE fires, and the precharge puts
it back after CLK falls, so the pair's area sets most of a read's restore. The latch pull-downs' threshold set the
pair's area, because XL and XR start each decision a threshold below SO and SOB and a 2 um tail pulls them down at
once, so the pull-downs conduct from the first moment and their error reaches the input almost undivided (weight
1.36 against the pair's 1.00, doc/error_budget.md).

A 0.7 um tail limits the current, so the pair stays saturated while XL and XR fall and gains before the latch
turns. That lets the pair shrink to 2 um2 a side, drawn as four 1 um fingers so that each side keeps four length
errors. The latch pull-ups (offset weight 0.13) and the output resets (0.01) were halved to 1 um as well, which
takes their gates and drains off SO and SOB and their gates off SAE. The pull-downs keep 3/0.5 um.

| Figure | Commit f429c63 | Trial of the review | Commit 024ea43 |
|---|---|---|---|
| input pair (um) | 8/0.5, four 2 um fingers | 4/0.5, four 1 um fingers | 4/0.5, four 1 um fingers |
| tail (um) | 2/0.13 | 0.7/0.13 | 0.7/0.13 |
| latch pull-ups, resets (um) | 2/0.5, 2/0.26 | 2/0.5, 2/0.26 | 1/0.5, 1/0.26 |
| gate area on SAE, one column (um2) | 1.30 | 1.13 | 0.61 |
| offset sigma at fast, schematic (mV) | 6.29 | 6.58 | 6.90 |
| offset sigma at fast, extracted (mV) | 7.58 | 7.22 | 7.44, 7.26 with `--seed 2` |
| offset sigma at typical, extracted (mV) | 6.48 | | 6.59 |
| kickback bench at typical: common-mode dip, split lost, decision | 553 mV, 63.5 mV, 0.166 ns | | 401 mV, 46.9 mV, 0.233 ns |
| read bench at typical: dip, SAE to decision, access | 667 mV, 0.165 ns, 1.130 ns | 576 mV, 1.205 ns access | 605 mV, 0.201 ns, 1.147 ns |
| read bench at typical: read, write, mean (pJ) | 3.81, 2.15, 2.981 | 2.767 mean | 3.34, 2.02, 2.679 |
| read bench at slow and 85 C: SAE to decision, access (ns) | 0.231, 1.619 | 1.735 access | 0.282, 1.648 |

Every figure of commit 024ea43 is from the extracted column: `signoff sim -j 1 signoff/nutsa.toml offset --corner
fast --samples 40` (and `--schematic`), `signoff sim -j 2 ... offset --corner typical --samples 40`, `signoff sim -j
1 ... kickback --corner typical`, and `signoff sim -j 1 ... read --corner typical --at temp=27 --at vdd=1.2 --at
vdda=1.35` and `--corner slow --at temp=85 --at vdd=1.14 --at vdda=1.30`, run on 2026-12-26. Those of commit f429c63
at typical are from `read --corner typical --at temp=27` and the same kickback command on that commit. Its offsets
are those of the column of commit 88b005c (doc/column.md), whose sense amplifier it shares. At slow and 85 C its
access is from the review's CI run of that commit and its decision time from the error budget's CI run of commit
f4efe0f. The trial's figures are from the design review. A tail of 1.0 um with the same pair, pull-ups and resets
gave 8.93 mV at fast on the schematic after 12 of 40 samples, and that run was stopped.

A read saves 0.47 pJ at typical: 0.24 pJ of restore in the low phase, 0.18 pJ from SAE to CLK falling (SAE line, SO
and SOB) and 0.06 pJ from the wordline to SAE. A write saves 0.13 pJ, as its bitlines no longer carry the larger
pair's gates. The nominal offset is 0.015 mV at typical and 0.19 mV at fast.

## SAE fires before the row reaches VDDA
### Symptom
With commit 024ea43 the selected row stands at 92.2 % of VDDA at typical, 93.4 % at slow and 85 C and 90.3 % at fs
and -40 C when SAE fires, against 96.3 %, 97.0 % and 94.5 % before and the design's 95 % row. The split at SAE is
187, 170 and 202 mV (224, 204 and 232 mV before), inside its window of 100 to 250 mV. These are read bench runs on
the extracted column, at fs with `--corner fs --at temp=-40 --at vdd=1.26 --at vdda=1.40`. The figures before are
from the typical run of commit f429c63 above and, at slow and fs, from the error budget's CI run of commit f4efe0f.

### Cause
The SAE line carries half the gate area it did and the SAE driver is unchanged, so SAE rises sooner after the row:
0.089 ns after the row's midpoint at typical, against 0.112 ns. The row's own timing is unchanged.

A copy of commit 024ea43 with the removed gates added back on SAE (two 1/0.26 um PMOS and one 1.3/0.13 um NMOS a
column, gates only, in its nutsa_macro.spice; the same read commands) put the row at 96.6 % at typical and 97.6 % at
slow and 85 C. The split at SAE then rose to 295 and 271 mV, over the 250 mV window, because the lighter pair lets
the bitlines part faster. The access at slow and 85 C was 1.717 ns, over the design's 1.69 ns, and a read cost 3.54
pJ at typical.

### Fix
None in the sense amplifier. SAE's place belongs to the timing block. The split window now needs SAE earlier than
before, so the 95 % row can only hold if the row reaches VDDA sooner. A smaller SAE driver would save its own
charge, but putting SAE back in its old place would take the split out of its window.
