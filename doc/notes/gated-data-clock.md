# Gated clock of the data and mask latches

## Symptom
With the mask's sixteen latches beside the sixteen data latches on a data clock of two inverters from CLK, a read
cost 0.09 pJ more and the mean energy rose by 0.13 pJ on the schematic (read bench at typical and 27 C, `signoff sim
--schematic` with the probes renamed for the schematic, circuits of commit e9ff6aa against e019191). Three gated
clocks for the 32 latches then failed in turn.

1. A gate NAND3(CLK, WENLB, CENLB) loaded the complement outputs of the WEN and CEN latches, whose true outputs
   follow them. CENL came later, and the read after the deselected cycle took 1.086 ns against 1.041 ns at typical
   (schematic, a trial between commits e9ff6aa and 9ee7ed0).
2. The same gate fed from latches of its own for WEN and CEN (commit 9ee7ed0) let the latches take D after its hold
   at slow and 85 C: 16 masked-write errors and 4 wrong Q bits (`signoff sim signoff/nutsa.toml read --corner slow
   --at temp=85`). A write after a read, with WEN falling one setup time before the edge, raised the copy's output
   after CLK, and the latches closed after D and BWEN had moved at 0.135 ns.
3. The enable taken from the pins through a NAND2 for each of WEN and CEN, which CLKDB holds (commit a2d2b89), failed
   the same way: the NAND2's 0.5 um pull-up raised its output late, the data clock crossed half VDD 0.18 ns after
   CLK, and even after a write, with the enable settled, it crossed at 0.136 ns, after D's change at 0.132 ns.

## Cause
A clock gate's enable must settle before the edge. Through a latch it takes two stages after the pin, which at the
slow corner is longer than the 0.10 ns setup. The NAND3 and the 6/3 um inverter into 32 latches were also slower
than CLKI's two stages into six.

## Fix
The enable GEN is one OAI gate from the CEN and WEN pins, NOR(CEN, WEN) while CLKDB is high, and CLKDB holds it
high once the data clock has risen, so a change of WEN after the hold cannot reopen the latches during the write.
CLKDB is NAND2(CLK, GEN) with CLK nearest its output and 5 um pull-downs, and CLKD an inverter of 10/5 um (commit
e041164). The latches close only on enabled writes and stay open through reads and deselected
cycles, where D and BWEN may move them at no cost to the clock. The CLK pin carries 10.5 um of gate where it carried
3 um.
