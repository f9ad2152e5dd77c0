# Q waited for the skewed input stage

## Symptom
The first cut of the output latch with pull-ups on QN and QI kept the landed latch's 1.0 um set and reset stacks
and its 0.40/0.20 um keepers, and added a NAND of SET (or RST) and DCLK driving each pull-up. On the latch bench at
slow and 85 C (benches/outlatch.sp, extracted column, schematic latch, with an early wordline that gave an 850 mV
split) Q fell 0.337 ns after the decision and rose 0.322 ns after it, against 0.442 ns and 0.312 ns for the landed
latch on the same bench. Q's rise had become slower.

## Cause
Every path to Q starts at the skewed inverters (MPS/MNS, MPR/MNR), whose 0.15 um PMOS must raise SET or RST while
SO or SOB is still creeping down the tail of the amplifier's decision. On that bench SO takes 104 ps to go from
half VDD to 0.25 V, and RST reached half VDD 164 ps after the decision, half of Q's whole delay. The NAND's input
added to the 1.0 um stack gate already on RST and SET, so both edges lost what the pull-ups had gained downstream.
The stacks had also been sized to beat 0.40 um keepers.

## Fix
With a pull-up on each side the keepers no longer have to be overpowered by one stack, so the keepers and the
SET-gated and RST-gated NMOS went to the minimum 0.15 um, and the DCLK feet stayed wide so that the small device
alone sets each stage's delay. RST now reaches half VDD 135 ps after the decision.

| Decision to Q (ns) | Latch bench, fall / rise | Read bench, fall / rise |
|---|---|---|
| slow, 85 C, 1.14/1.30 V | 0.285 / 0.290 | 0.292 to 0.304 / 0.301 to 0.308 |
| typical, 27 C | 0.179 / 0.184 | 0.186 to 0.191 / 0.193 to 0.195 |
| fast, -40 C | 0.121 / 0.125 | 0.126 to 0.128 / 0.129 to 0.130 |

The latch bench here has the wordline 0.10 ns before SAE, for a 283 mV split at slow and 85 C. The read bench
figures are from its waveforms (extracted column, schematic periphery), taken from column 0's decision to every Q
bit that moved.

The skewed stage itself is the floor. A trial with MPS and MPR at 0.30 um gave 0.261 ns and 0.266 ns on the latch
bench at slow and 85 C, with the latch still tripping only below 0.48 V of SO, but it changes the load on SO and
SOB and was not taken.
