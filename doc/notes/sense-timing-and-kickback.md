# Sense enable 0.3 ns after the split, and a bitline swing set by kickback

## Symptom
In the CI run of commit d1656e4 (schematic, all five corners at both temperature ends) every row passed, but SAE
came 0.20 to 0.37 ns after column 0's split reached 120 mV, so the split at SAE was 497 to 941 mV. The wordline
stayed on 0.3 to 0.6 ns past SAE and one bitline of every column fell to ground on every read. A read cost 3.4 to
4.6 pJ, and at the slow corner and 85 C the wordline fell after CLK.

## Cause
The chain started from CLKI and its 0.40 um stages slowed with temperature faster than the cell current, so the
margin between the 120 mV point and SAE grew from 0.22 ns at -40 C to 0.34 ns at 85 C (typical). The wordline cut
came from the same chain, two stages after SAET, and its path back through WLEN, the row NAND3 and the level
shifter took another 0.3 ns. DCLK had its own tap two stages after the cut.

Moving the taps alone did not save the energy. The kickback bench showed that the sense pair's channel charge
pulls both floating bitlines down by 0.47 to 0.65 V when SAE fires, so after a cut before SAE both bitlines of
every column still had to be restored. A first version with the cut ahead of SAE drew 4.5 pJ a read at typical.

## Fix
- SAE is taken from a dummy wordline: a wordline driver that is always selected, fed by WSTART (the twin of the
  wordline window that the cut never reaches), into the gates of a row's 32 access devices and a wire estimate.
  SAE then tracks the decoder, the level shifter and VDDA. The dummy's wire is 7 fF against the 35 fF that the
  drawn columns give a real wordline, so two 1.0/0.5 um stages (SAET) follow it before the SAE NAND3.
- The read cut starts two short inverters after WSTART, so the wordline falls 0.01 to 0.04 ns after SAE and the
  swing at the cut stays within about 0.1 V of the split. The write cut stays on its own six-stage chain from the
  dummy wordline.
- DCLK is driven from the SAE NAND3, so it rises with SAE.
- The sense amplifier lost its two reset devices on the inner nodes XL and XR. They were a third of SAE's load and
  their charge was 0.5 pJ a read. XL and XR now charge to one threshold below VDD through the latch NMOS.
- A driver of 64/32 um on SAE cost 0.33 pJ a read more than 32/16 um for 40 ps, and a wordline pull-down gated from
  NB, which skips the shifter, cost more in crowbar current on VDDA than it saved on the bitlines. Neither was
  kept, and the SAE driver is one 20/10 um inverter.
- Weak inner-node resets of 0.15/0.50 um, tried so that the operating point had a DC path, raised the offset sigma
  at the fast corner to 8.59 mV on the extracted column and were taken out again. The macro's decks start from
  their .ic states (uic) instead.
