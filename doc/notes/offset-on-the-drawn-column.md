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

## Still open
That sigma misses the limit of 8 mV, against 6.50 mV for the schematic in the same run of the bench. Hand runs of
the same 40 seeds showed where the rest comes from: the schematic with each input device split into the four
2 um fingers of the layout gave 7.95 mV, and the extracted column with its wire capacitance removed 8.42 mV. The
fingers draw their mismatch one by one, which does not change the expected sigma but does change the 40 draws that
the row is judged on, so the design's margin of 1.5 mV was within the spread of that estimate.
