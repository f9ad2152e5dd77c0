# The model's first block benches missed the macro

## Symptom
The first cut of the model bench gave a model access within 5 % of the transistor read at typical, but with a
decision 58 to 75 ps shorter and a bitline split 11 to 25 % larger than the macro's. The access agreed only because
the errors partly cancelled.

## Cause
Three differences between the sense block bench and the macro, each found by laying its waveforms over the
transistor read's:
- SAE came from a kit buffer through one column's share of the SAE inverter, so its edge was sharper than the
  macro's, whose NAND3 drives 36 um of gate before the 20/10 um inverter;
- the block bench's wordline stayed on after SAE, so the split kept growing during the decision. In the macro the
  wordline enable is only 0.14 to 0.27 ns wide, the wordline peaks at 86 to 93 % of VDDA and starts to fall about
  60 ps before SAE at typical;
- the block benches started from their operating point, where the sense amplifier's inner nodes sit near VDD with
  the input pair off. After a read they sit about a threshold below VDD with the pair half on, and its gate adds
  about 3 fF to each bitline (24.3 fF against 27.1 fF at typical).

## Fix
The sense bench drives SAE through a copy of the macro's SAE stage (the NAND3 and both inverters) into 16 columns'
load, opens its wordline for the width of the wordline enable that the control bench measures, and fires its
amplifiers once before the measured read, as the bitline bench does before its capacitance step. The cell current
is the mean over the sensed window, from the split at SAE, since a line fitted to the split's rise overstates it.
The sense bench also reads once about 12 ns after its first firing, because a read after cycles without one
decides 8 to 14 ps later at the slow corner, and the model moves between the two decision times with the gap since
its last read. The transistor read that the model is held to reads word 0, two deselected cycles and word 15. The
model's access then lay within 1.3 % of the transistors at slow at both temperature ends (`signoff sim
signoff/nutsa.toml model --corner slow`, 2026-12-25, extracted column), and its split within 14 %: after a gap the
input pair is off again and the bitline lighter, which the model's one capacitance does not follow.
