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
Commit 1522dd9:
- Each stage of the write cut's chain is slow only on the edge that carries the cut (0.35 um channel) and short on
  the edge that resets it, and the chain has three stages, so CUTWB is high again soon after PCHB falls.
- The chain's cut reaches the window gate on writes only (EN and, either WENLF, or CUTWB and PCHB), so a read is
  never cut by it at a slow corner.
- RD's NAND and inverter pull down with 1.2 um, so SAE and DCLK fall about 0.3 ns after CLK at typical, and PCHB's
  NOR takes EN nearest its output. WE ends from EN through a 1.0 um PMOS, so the precharge after a write starts
  early too.
- A write's row still waits for the precharge to be off. PCHB rises earlier (1.6 um for EN in its NOR, CLKB's
  inverter and the enable NOR doubled) and WE follows PCHB through a 2.0 um stack with PCHB nearest the output, so
  WE leads the row by about 0.25 ns, as in version 1. The write's row falls 0.99 ns after CLK at typical.
- The enable NOR takes CENL nearest its output, because the faster EN otherwise left CEN falling a setup of
  0.102 ns at the slow corner.
- The twin NAND3 and inverter that start the replica row were widened with the enable, so the replica keeps its
  place against the selected row.

Runs of commit 1522dd9 (extracted column):

| Run | Figure |
|---|---|
| pattern, typical, tclk=2e-9 | 0 errors (9.2 CPU min) |
| pattern, slow (-40 C) and fast (85 C), tclk=2e-9 | 0 errors each (9.0 and 9.6 CPU min); neither runs in CI |
| pattern, typical and slow, 250 MHz | 0 errors each; fast, sf and fs were not run |
| read, typical, 27 C | access 1.053 ns (was 1.130), split 224 mV (was 224), row at SAE 97.0 %, write cut 0.995 ns before CLK falls, mean energy 2.997 pJ (was 2.981) |
| read, slow, 85 C | access 1.507 ns (was 1.619), CLKI to WLEN 0.288 ns (was 0.351), write cut 0.574 ns (was 0.318) |
| read, slow, -40 C, and sf, 85 C | access 1.409 and 1.196 ns, split 234 and 200 mV, write cut 0.696 and 0.839 ns |
| read, fs, -40 C / 85 C | split 242 mV / 222 mV, row at SAE 95.7 % / 94.3 % (was 93.0 %) |
| read, sf at -40 C and 1.26/1.38 V, fast and fs at 85 C and 1.14/1.40 V | 0 errors |
| weakwrite, sf, -40 C, VDDA 1.38 V and 1.26 V | 0 errors, write slack 0.196 ns at 1.38 V |

The mean energy rose by 15 fJ. A hand run with the timing block on a supply of its own put 0.039 pJ more of a write
and 0.032 pJ more of a read on the timing block than commit f429c63 did, and 0.021 pJ less of a write elsewhere, since
WE leads the row by more. The wider enable, WE and RD gates carry that charge.

## Trials that failed
Hand runs of the read deck that `signoff sim signoff/nutsa.toml read --corner typical --at temp=27` wrote at
commit f429c63, with each trial's control netlist in place (extracted column, typical, 27 C, 250 MHz unless
stated). Commit f429c63 gave 2.981 pJ, 1.130 ns and 224 mV there.

| Trial | Result |
|---|---|
| every window from the enable, write cut from EN, SAE ended by a clock of its own from CLKB | 500 MHz read bench clean; mean energy 3.127 pJ: a write's row rose with WE, so the cell pulled the floating bitline down before the driver won (non-driven bitline at 0.80 V against 1.04 V); access 1.207 ns, as CLKB's new load slowed CLKI by 24 ps |
| as above with a clock for SAE from the CLK pin | energy 3.170 pJ, write 2.517 pJ, same cause |
| write waits for PCHB again, three-stage chain of 0.30 um | write window 0.14 ns; the weak-write bench (`signoff sim signoff/nutsa.toml weakwrite --corner sf --at temp=-40 --at vdd=1.26 --at vdda=1.38`) lost cell B's hard write, 1 error |
| chain of 0.40 um, WE ended by the pin's clock | weak write met with 0.177 ns of slack; energy 3.038 pJ from the clock toggling WE's and SAE's gates every cycle |
| RD's gates widened, enable NOR and CLKB unchanged | energy 3.012 pJ, access 1.178 ns: EN carried 15 um through a 0.6 um pull-down |
| enable NOR doubled with CLKB, replica start unchanged | split at SAE 279 mV, over the 250 mV window, as WLEN now rose faster than the replica's start |
| replica start's gates at 0.60/0.90 and 0.90/0.45 um | split 142 mV, selected row at 91.9 % of VDDA at SAE |
| replica start at 0.40/0.45 and 0.45/0.22 um, CLKB nearest the enable NOR's output | split 222 mV, energy 2.993 pJ; setup of CEN falling 0.102 ns at slow (`signoff sim signoff/nutsa.toml setup --corner slow`) |
| CENL nearest the output, read cut's AOI pull-downs at 5 um | setup 0.064 ns at slow; energy 3.007 pJ, so the pull-downs went back to 4 um and WE's gates were trimmed |
