# Late sense enable and a wordline cut after CLK fell

## Symptom
The first schematic run of the read bench at typical wrote and read every word correctly, but the bitline split at
SAE was 1.17 V and the access time 1.89 ns. The selected wordline stayed high until 2.08 ns after the CLK edge, after
CLK had fallen, so one bitline of every column discharged fully on every read.

## Cause
The delay chain had 14 stages of about 100 ps, with SAET after 8 of them, so SAET came 0.83 ns after CLKI. The
gate that turns SAET into SAE was a NAND3 with 0.6 um NMOS driving an inverter of 9 um, which in turn drives 16
sense tails and 64 reset gates. It added 0.35 ns. The wordline path was slow for the same reason, because the NOR3
before PCHB and the NAND3 before WLEN had 0.3 and 0.6 um pull-downs. The wordline reached half VDDA 0.75 ns after CLK.

The cell also develops its signal faster than the plan assumed. The sense pair's gates show little more than their
overlap capacitance until SAE fires, because their channels are off, so the bitline moves about 3 V/ns at typical.

## Fix
The chain was cut to 8 stages with SAET, DCLKT and CUTT after 4, 6 and 8. The SAE NAND3 got 2 um NMOS and a 12/6 um
inverter, and the WLEN, WE, PCHB and DCLK gates were widened. The level shifter's PMOS went from 0.2 to 0.4 um,
with 0.8 um pull-downs, to shorten the wordline's fall. At typical the wordline now rises 0.68 ns after CLK and the
access time is 1.38 ns with a split of 680 mV (read bench, schematic, `signoff sim` at typical, 27 C).
