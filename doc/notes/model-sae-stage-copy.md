# Model bench with a stale copy of the SAE stage

## Symptom
In the CI run of commit 44943d9 the model row was met at every corner, but the model read 1.7 to 6.1 % faster than
the transistors, against 0.5 to 0.8 % in version 1. At slow and -40 C it gave 1.381 ns against 1.472 ns.

## Cause
The model bench's sense deck fires SAE through a copy of the macro's SAE NAND, SAE driver and DCLK driver, typed
into nutsa/model.py by hand. The SAE driver had gone from 16/8 um to 10/5 um in the control block's table, and the
copy still had 16/8 um, so the model's SAE edge into 16 columns was faster than the macro's.

## Fix
The sense deck takes the sizes of those eight devices from the control block's device table in xschem/leaves.py,
so the copy follows the table. In the CI run of commit eb16ddd the model then came within 0.23 to 0.88 % of the
transistors at every corner and temperature end but slow at -40 C, where it gave 1.404 ns against 1.472 ns, 4.6 %
(the same figure as `signoff sim -j 1 signoff/nutsa.toml model --corner slow --at temp=-40`, 2026-12-26). The model's steps at that
corner now sum to within 5 ps of the read bench's column 0 (CLK to SAE 0.870 ns, decision 0.252 ns, latch 0.282
ns), while the transistor read's slowest bit comes later. The model has no delay that differs from one column to
the next. The rest of the difference was not traced.
