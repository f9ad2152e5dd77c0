# Sense offset on the drawn column

## Symptom
On the first extracted column every one of the 40 samples of the offset bench ended at the search's limit of
-60 mV, so the amplifier took BL as the higher bitline whatever the difference.

## Cause
The dummies at the ends of the latch rows shared the SO and XL contacts and had their gates on the same nets, so
that the comparison drops them. Their gates and outer diffusion loaded SO and XL alone. The SAE line ran down the
SOB side, and in a row of two devices of the same orientation MNR's source faced MNL's drain. The extraction gave
SO 0.9 fF more than SOB and XL 1.2 fF more than XR, and SAE coupled four times as much to SOB as to SO.

## Fix
Each dummy became a separate diffusion with all its terminals on the rail, a ground rail parts MNR from MNL and a
supply rail parts the two pairs of resets, each pair of resets takes SAE from its own side, SAE comes down the
centre on Metal4, and the SO and SOB tracks, and the XL and XR tracks, are as long as each other. The four nodes
then differ by 0.3 fF at most, and the offset bench (`signoff sim -j 2 signoff/nutsa.toml offset --corner typical`,
2026-12-25, extracted column) spread from -19.8 to 13.3 mV with a sigma of 8.89 mV over 40 samples.

## Weak inner-node resets
The figures above were taken with 2.00/0.26 um resets on XL and XR. Those became weak 0.15/0.50 um devices, which
only give the inner nodes a DC path while SAE is low, and layout/nutsa_column.tcl draws them side by side in the
same orientation, each under its own XL or XR track. The extraction of 2026-12-25 (`signoff extract
signoff/column.toml nutsa_column`, commit 0fa5670) gives SO 5.63 fF and SOB 5.41 fF, XL 4.70 fF and XR 4.57 fF of
wire, so each pair differs by 0.22 fF or less.

The offset bench was run on that commit on 2026-12-25 with 40 samples, on the extracted column and, with
`--schematic`, on the schematic.

| Command | Corner | Netlist | Offset range (mV) | Sigma (mV) |
|---|---|---|---|---|
| `signoff sim -j 3 signoff/nutsa.toml offset --corner typical` | typical | extracted | -16.45 to 17.27 | 7.44 |
| `signoff sim -j 3 signoff/nutsa.toml offset --corner typical --schematic` | typical | schematic | -12.41 to 13.26 | 6.58 |
| `signoff sim -j 3 signoff/nutsa.toml offset --corner fast` | fast | extracted | -20.11 to 20.14 | 8.59 |
| `signoff sim -j 3 signoff/nutsa.toml offset --corner fast --schematic` | fast | schematic | -15.37 to 16.98 | 8.43 |

The extracted column now meets the limit of 8 mV at typical, 0.86 mV above the schematic. The fingers of the drawn
input pair draw their mismatch one by one, so the two netlists are not judged on the same 40 draws, and a sigma
from 40 samples carries a standard error of about 11%. The gap was not split further.

## Without inner-node resets
The weak resets were then taken out of the schematic and the layout (the column of commit 4e26250), and the offset bench holds
its bitlines 80 mV below VDD, the common mode at SAE in the read bench at typical. With 40 samples on the extracted
column (`signoff sim -j 3 signoff/nutsa.toml offset --corner typical` and `--corner fast`, 2026-12-25) the sigma is
5.63 mV at typical and 6.75 mV at fast, both inside the limit of 8 mV.
