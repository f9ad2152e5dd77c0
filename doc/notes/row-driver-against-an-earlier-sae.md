# Row driver against an earlier SAE

## Symptom
With the smaller sense pair and its lighter SAE line (doc/notes/smaller-sense-pair.md) the selected row stood at
92.2 % of VDDA at typical, 93.4 % at slow and 85 C and 90.3 % at fs and -40 C when SAE fired, against the design's
95 %. The split at SAE left no room to move SAE later, because the lighter pair lets the bitlines part faster.

## Cause
SAE fires a fixed two gate delays after the replica row crosses the SAE NAND's threshold, and the lighter SAE line
took 24 ps off the second of them. The row's rise past its midpoint is set by the driver's output PMOS, so the row
had further to go when SAE fired.

## Trials
Read bench on the extracted column, `signoff sim -j 1 signoff/nutsa.toml read --corner C --at temp=T --at vdd=V --at
vdda=VA` at each corner's own supplies, 2026-12-26, on the merge of the smaller sense pair (commit 82bea14) with the
changes named. The first line's figures are those of the sense pair's own branch (commit 024ea43) and, for the
standby, of the output latch's (commit 4489a67, `signoff sim -j 2 signoff/nutsa.toml standby --corner fast`). The
wordline figure is the lowest read's, the energy the mean of a read and a write at typical.

| Output PMOS MPD (um) | SAE driver (um) | Typical (%) | Slow, 85 C (%) | fs, -40 C (%) | fs, 85 C (%) | Split, typ. / fs -40 C (mV) | Energy (pJ) | Standby, fast 85 C (uA) |
|---|---|---|---|---|---|---|---|---|
| 2.5/0.13 | 16/8 | 92.2 | 93.4 | 90.3 | | 187 / 202 | 2.679 | 1.474 |
| 3.5/0.13 | 16/8 | 94.7 | 95.6 | 93.3 | | 177 / 191 | 2.677 | |
| 4.5/0.13 | 16/8 | 96.0 | 96.7 | 95.1 | | 171 / 182 | 2.694 | |
| 4.5/0.13 | 10/5 | 97.5 | 98.0 | 97.1 | 96.4 | 204 / 226 | 2.684 | 1.548 |
| 5.0/0.15 | 10/5 | 96.7 | 97.5 | 96.3 | 95.8 | 207 / 228 | 2.695 | 1.422 |

Merged with the new control block (commit 5be34f0, the SAE driver at 10/5 um), the same commands gave:

| Output PMOS MPD (um) | Typical (%) | Slow, 85 C (%) | fs, -40 C (%) | fs, 85 C (%) | Split, typ. / fs -40 C / fs 85 C (mV) | Energy (pJ) |
|---|---|---|---|---|---|---|
| 5.0/0.15 | 97.8 | 98.4 | 97.3 | 96.8 | 226 / 245 / 242 | 2.711 |
| 5.0/0.15, shifter's MNI 0.5 um | 97.6 | 98.4 | | 96.7 | 222 / | 2.712 |
| 5.0/0.15, MNI 0.5 um, MPY 1.2 um | 97.6 | 98.4 | | 96.6 | 226 / | 2.740 |
| 4.5/0.15 | 97.3 | 98.0 | 96.7 | 96.2 | 226 / 244 / 242 | 2.703 |
| 4.0/0.15 | 96.7 | 97.6 | 96.1 | 95.5 | 228 / 244 / 244 | 2.694 |

A stronger shifter cut the swing at the cut by 70 mV but cost more in its own fight than the swing saved. With
4.0/0.15 um the row stands at 96.1 % at fast and 85 C too.

## Fix
MPD is 4.0/0.15 um and the SAE driver 10/5 um. The wider PMOS raises the row faster, and the smaller SAE driver,
which now drives half the gate area, gives back part of the 24 ps. At 0.13 um a 4.5 um MPD in each of the 17
drivers leaked the standby past the design's 1.5 uA, so the device is drawn at 0.15 um, where a PMOS leaks about
half as much for a fifth less drive. The planted driver fault (MPD gated from NB) gave 48 uA at fast, 85 C and
1.14/1.40 V on a patched copy with a 5.0/0.15 um MPD. The wider device trades the energy row against the wordline
row, and 4.0 um is the narrowest that keeps the row at 95 % of VDDA at fs and 85 C.
