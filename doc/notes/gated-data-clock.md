# Gated clock of the data and mask latches

## Symptom
With the mask's sixteen latches on CLKI beside the sixteen data latches, a read cost 0.09 pJ more and the mean
energy rose by 0.13 pJ on the schematic (read bench at typical and 27 C, `signoff sim --schematic`, probes renamed
for the schematic, commit e9ff6aa against e019191). Two gated clocks for the 32 latches then failed in turn.

1. The gate NAND3(CLK, WENLB, CENLB) loaded the complement outputs of the WEN and CEN latches, whose true outputs
   follow them. CENL came later, and the read after the deselected cycle took 1.086 ns against 1.041 ns at typical
   (schematic, commit 9ee7ed0 without its own latches).
2. The same gate fed from copies of the WEN and CEN latches (commit 9ee7ed0) let the latches take D after its hold
   at slow and 85 C: 16 masked-write errors and 4 wrong Q bits (`signoff sim signoff/nutsa.toml read --corner slow
   --at temp=85`). A write after a read with WEN falling one setup time before the edge raised the copy's output
   0.02 ns after CLK, so the data clock crossed half VDD 0.18 ns after CLK, while D and BWEN moved at 0.135 ns. Even
   after a write, with the enable settled, the clock crossed at 0.136 ns.

## Cause
A clock gate's enable must settle before the edge. Through a latch it takes two stages after the pin, which at the
slow corner is longer than the 0.10 ns setup. The NAND3 and the 6/3 um inverter into 32 latches were also slower
than CLKI's two stages into six.

## Fix
The enable GEN is one OAI gate from the CEN and WEN pins, NOR(CEN, WEN) while CLKDB is high, and CLKDB holds it
high once the data clock has risen, so a change of WEN after the hold cannot reopen the latches during the write.
CLKDB is NAND2(CLK, GEN) with CLK nearest its output and 5 um pull-downs, and CLKD an inverter of 10/5 um (commit
a2d2b89 and the one after it). The latches close only on enabled writes and stay open through reads and deselected
cycles, where D and BWEN may move them at no cost to the clock. The CLK pin carries 10.5 um of gate where it carried
3 um.
