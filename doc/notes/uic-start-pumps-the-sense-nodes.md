# The .ic start pumped the sense amplifiers' inner nodes above VDD

## Symptom
The standby bench gave 4.28 uA at the fast corner in its first window (4 to 6 ns) and 2.48 uA in its second (10 to
12 ns). With the inner nodes XL, XR and the tail of every sense amplifier set by .ic to 0.07 V below VDD, where an
operating point of one amplifier puts them, it gave 1.45 uA, and the nodes sat at 1.96 V, 0.7 V above VDD. In the
model bench's transistor read the first decision after the start came 0.255 ns after SAE, against 0.18 to 0.20 ns in
the sense block bench, and the read bench's first read of word 0 was its slowest (2.099 ns at slow and 85 C, against
2.042 ns for the first read of word 15).

## Cause
The macro's decks start their transient from the .ic states with uic, because Newton finds no operating point of the
whole macro at sf and -40 C. In the first femtoseconds every node without an .ic is redistributed by charge sharing:
SAE jumped to 0.57 V, PCHB to 0.53 V, and SO and SOB to 1.6 V. The inner nodes of the amplifier have no reset and
no DC path while SAE is low, so what the first step put on them stays until SAE first fires. From there they leak
to ground, which the supplies never see, and a decision from above VDD takes longer. In operation the nodes sit a
threshold below VDD after each read, or at the leakage level in standby.

Part of the first read's delay is real. Between firings the inner nodes creep from a threshold below VDD back
toward VDD, so a read that follows cycles without one decides later than a read in a stream. The read bench's first
read of word 0 comes three cycles after the last firing, its reads of word 15 one cycle after a read.

## Fix
The standby deck starts from its operating point, with the cells, latches, bitlines, sense outputs and inner nodes
held by .ic (benches/ic/sense.ic); it converges at the fast corner, where both standby rows are judged, and gives
1.36 uA with both windows within 0.03 uA of each other. The read bench fires once on a settling read of word 0 one
cycle before its sequence and takes no figure from it: at slow and 85 C its first read of word 0 then took 2.087 ns
(12 ps less), and the rest of the 45 ps over word 15 is the gap. The model bench's transistor read reads word 0,
two deselected cycles and word 15, and the model's decision time moves between its value in a read stream and after
such a gap, each measured by the sense block bench after a first firing of its own.
