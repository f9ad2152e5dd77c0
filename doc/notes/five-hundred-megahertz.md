# Checkerboard at 500 MHz lost to the write cut's recovery

## Symptom
The stretch row function_500 (`signoff sim signoff/nutsa.toml pattern --corner typical --at tclk=2e-9`) gave 224
errors in the CI runs of commits f4efe0f and 5bb89d3. A hand run of the checkerboard half at commit f429c63, the
deck that nutsa/pattern.py writes with more nodes saved (extracted column, typical, 27 C), gave 112 wrong Q bits
and no wrong cell: every write landed, and every read after the first one of the read half raised no wordline.
On reads SAE fell 0.57 ns and PCHB 0.86 ns after CLK fell.

## Cause
The write cut's chain (five inverters of 0.30 um channel from PCHB) takes 0.48 ns to come back after PCHB falls,
and after a read PCHB fell only 0.86 ns into the 1.0 ns low phase. CUTWB was therefore still low when the next
enable rose, and the window gate kept WLEN low for the whole read. PCHB waited for SAE, and SAE for RD, which fell
through a 0.6 um NAND and a 0.3 um pull-down into the 10 um of SAE's NAND, so the sense amplifiers reset only as
the replica row fell. A write's row also rose 0.80 ns after CLK and fell 1.19 ns after it, after a 1 ns high
phase had ended.

## Fix
- Each stage of the write cut's chain is slow only on the edge that carries the cut (0.35 um channel) and short on
  the edge that resets it, and the chain has three stages, so CUTWB is high again within about 0.1 ns of PCHB
  falling.
- The chain's cut reaches the window gate on writes only (EN and, either WENLF, or CUTWB and PCHB), so a read can
  no longer be cut by it at a slow corner.
- RD's NAND and inverter pull down with 1.2 um, so SAE and DCLK fall about 0.3 ns after CLK, and PCHB's NOR takes
  EN nearest its output. WE ends from EN through a 1.5 um PMOS, so the precharge after a write starts early too.
- A write's row still waits for the precharge to be off. PCHB rises earlier (1.6 um for EN in its NOR, CLKB's
  inverter and the enable NOR doubled) and WE follows PCHB through a 2.5 um stack with PCHB nearest the output, so
  WE leads the row by about 0.25 ns, as in version 1.
- The twin NAND3 and inverter that start the replica row were widened with the enable, so the replica keeps its
  place against the selected row (split at SAE 222 mV at typical against version 1's 224 mV).

## Trials that failed
Hand runs of the read deck that `signoff sim signoff/nutsa.toml read --corner typical --at temp=27` wrote at
commit f429c63, with each trial's control netlist in place (extracted column, typical, 27 C, 250 MHz unless
stated):

| Trial | Result |
|---|---|
| every window from the enable, write cut from EN, SAE ended by a clock of its own from CLKB | 500 MHz read bench clean; mean energy 3.127 pJ (version 1 of this path 2.981 pJ): a write's row rose with WE, so the cell pulled the floating bitline down before the driver won (non-driven bitline at 0.80 V against 1.04 V); access 1.207 ns, as CLKB's new load slowed CLKI by 24 ps |
| as above with a clock for SAE from the CLK pin | energy 3.170 pJ, write 2.517 pJ, same cause |
| write waits for PCHB again, three-stage chain of 0.30 um | write window 0.14 ns; the weak-write bench (`signoff sim signoff/nutsa.toml weakwrite --corner sf --at temp=-40 --at vdd=1.26 --at vdda=1.38`) lost cell B's hard write, 1 error |
| chain of 0.40 um, WE ended by the pin's clock | weak write met with 0.177 ns of slack; energy 3.038 pJ from the clock toggling WE's and SAE's gates every cycle |
| RD's gates widened, enable NOR and CLKB unchanged | energy 3.012 pJ, access 1.178 ns: EN carried 15 um through a 0.6 um pull-down |
| enable NOR doubled with CLKB, replica start unchanged | split at SAE 279 mV, over the 250 mV window, as WLEN now rose faster than the replica's start |
| replica start's gates at 0.60/0.90 and 0.90/0.45 um | split 142 mV, selected row at 91.9 % of VDDA at SAE |
