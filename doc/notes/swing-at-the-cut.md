# Bitline swing at the read cut against the wordline at SAE

## Symptom
The project's row swing_at_cut (swing at the cut at most the split at SAE plus 50 mV) and wordline_at_sae (the
selected row at 95 % of VDDA or more when SAE fires) were not met together in any of the trials below. Each trial is
`signoff sim signoff/nutsa.toml read --corner C --at temp=T --at vdd=V --at vdda=VA` at typical 27 C, slow 85 C, fast
-40 C and sf 85 C on 2026-12-25, extracted column (version 1 drawing for the first three, the mirrored drawing for
the last).

| Attempt | Read cut | Wordline at SAE (%) | Swing less split (mV) | Mean energy, typical (pJ) |
|---|---|---|---|---|
| 1 | replica NAND3 output, one inverter, one-stage WLEN gate | 26 to 45 | -33 to -1 | 3.16 |
| 2 | replica driver's Y, strong shifter (MPY 2.0, MNY 2.4 um) | 98.5 to 100.7 | 94 to 166 | 3.38 |
| 3 | replica driver's Y, MND gated from NB so the row falls before the shifter turns | 0.2 to 7.3 | -18 to -10 | 3.33 |
| 4 | replica driver's Y, moderate shifter, cut inverter 2.0/1.0 um, AOI 5/4 um (landed) | 96.0 to 97.6 | 337 to 444 | 2.985 |

A fifth attempt on the design of commit 5be34f0 (smaller sense pair, new control block, the row driver's output
PMOS at 5.0/0.15 um) widened the shifter's MNI to 0.5 um and MPY to 1.2 um: the swing less the split fell from 583
to 515 mV at typical and 27 C, the row stayed at 96.6 % of VDDA or more at SAE, and the mean energy rose from 2.711
to 2.740 pJ (doc/notes/row-driver-against-an-earlier-sae.md). In the CI run of commit eb16ddd the swing exceeds the
split by 450 to 546 mV.

## Cause
The row's fall runs through the WLEN gate, the row's NAND3 and both shifter stages, about 0.15 ns at typical, and
the fall from 95 % to half VDDA takes another 50 to 60 ps. For the row to stand at VDDA when SAE fires, the cut must
reach half VDDA some 60 ps or more after SAE, while the boosted cell discharges the lower bitline at about 2.5 mV/ps
and the kickback begins. A faster fall needs a larger shifter, whose fight on every select and cut costs VDDA
energy that the specification's 3.0 pJ row cannot spare.

## Fix
Not made. The landed design keeps the wordline at VDDA at SAE (the boost's purpose) and the energy row, and misses
swing_at_cut. A row pull-down gated in the VDD domain with its own pull-up turned off first, or a sense amplifier
with a smaller SAE and bitline load, would free the energy for a faster cut. Listed in signoff/pending.
