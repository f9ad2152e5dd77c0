# Output latch leakage and the skewed stage

## Symptom
At commit f429c63 the standby bench at fast and 85 C gave 1.539 uA against the design's budget of 1.5 uA (`signoff
sim -j 2 signoff/nutsa.toml standby --corner fast`, extracted column, schematic periphery). On the latch bench at
slow and 85 C Q fell 0.296 ns and rose 0.304 ns after the decision (`signoff sim signoff/nutsa.toml outlatch --corner
slow --at temp=85`), and the read bench gave a step_q of 0.302 ns, against 0.30 ns for each edge.

## Cause
A hand deck of one latch at ff, 85 C and 1.26 V (ngspice outside signoff, SO and SOB high, DCLK low, Q loaded by one
sg13g2_inv_1) gave 11.2 nA with QN low and 11.0 nA with QN high, about 177 nA for the sixteen latches. Three devices
carried most of it:

| Device | Off in standby | Leakage (nA) |
|---|---|---|
| MPQD/MNQD, the dummy inverter on QI | always one of the pair | 3.4 (QI high), 0.8 (QI low) |
| MPUI or MPUN, over the low node | always one | 3.4 |
| MPQ or MNQ | always one | 3.4 (Q low), 0.8 (Q high) |

Gate leakage is small in this kit (below 0.1 nA an um at 1.26 V), so the dummy only needs its gate. An sg13_lv PMOS
at L = 0.15 um leaks 2.2 nA an um against 4.1 nA at 0.13 um (ff, 85 C), for 22 % less drive. The NMOS shows the
reverse trend, so only PMOS lengths were raised.

On the delay side, the skewed stages took 135 to 139 ps of each edge. Widening MNSC and MNRC to 0.25 um gave no gain,
because QN waits for the slowly rising SET and for QI, and the extra gate slowed SET by 5 ps. A 0.20 um MPS was
slower than 0.15 um, since the minimum width has the lowest threshold. A narrower MNS or MNR raises the trip point
and lightens SET, and leaves the standby current unchanged.

## Fix
The dummy's devices keep their gates on QI, with drain and source tied to their own rail. Their charge up to half VDD
is within 5 % of that of a loaded inverter of the same size, so QI keeps QN's load. MPUI and MPUN went to
0.8/0.15 um, the PMOS keepers to 0.15/0.20 um, and MNS and MNR from 0.60 to 0.35 um. The sizes were chosen on the latch
bench's deck run by hand with each variant of the table, and the hand deck above gives 7.2 nA a latch on average,
against 11.1 nA before. At sf, 85 C and 1.14 V the loser's dip to 0.67 V now lifts SET by 26 mV on the latch bench.

| Figure | f429c63 | d36f679 (MNS 0.40 um) | 4489a67 (MNS 0.35 um) |
|---|---|---|---|
| standby, fast, 85 C (uA) | 1.539 | 1.474 | 1.474 |
| standby, fast, 85 C, 1.14/1.40 V (uA) | 1.433 | 1.375 | 1.375 |
| latch bench, slow, 85 C, fall / rise (ns) | 0.296 / 0.304 | 0.291 / 0.290 | 0.287 / 0.286 |
| read bench step_q, slow, 85 C, 1.14/1.30 V (ns) | 0.302 | 0.296 | 0.292 |
| read errors and Q glitches, sf, -40 C, 1.26/1.38 V | 0 | not run | 0 |
| nominal offset, typical / fast (mV) | 0.19 / 0.22 | not run | 0.28 / 0.37 |

Every figure in the table is from `signoff sim` on the extracted column with the schematic latch. The offset comes
from `signoff sim signoff/nutsa.toml offset --corner typical,fast --samples 0`. The offset moved because the lighter
latch load on SO and SOB weighs the column's wire asymmetry a little more.
