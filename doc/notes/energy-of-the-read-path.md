# Energy of the version 2 read path

## Symptom
With the replica row, WLEN from the enable and a wordline at VDDA before SAE, the mean energy at typical and 27 C
rose to 3.14 to 3.57 pJ against the specification's 3.0 pJ (`signoff sim signoff/nutsa.toml read --corner typical
--at temp=27 --at vdd=1.2 --at vdda=1.35`, extracted column, 2026-12-25). The bitline swing was not the cause: an
early cut with 169 mV of swing cost as much as a late one with 675 mV.

## Cause
A run with each block on its own supply (the timing block, the row decoder, the input and output latches and the
columns) against version 1 at the same point showed the columns 0.30 pJ a read higher, the timing block 0.22 pJ and
the replica row's VDDA 0.12 pJ. SAE fell through the read enable two stages after the enable, while PCHB fell two
stages after the enable, so the precharge restored the bitlines under amplifiers that were still on. The replica
row fired on writes as well, and the shifter and control gates had grown for speed.

## Fix
PCHB waits for SAE as well as for WLEN and WE, so the amplifiers reset first: 0.24 pJ a read less at the same
timing. The replica row fires on reads only and the write cut starts from the window's start, which took a write's VDDA
energy from 0.39 to 0.16 pJ.
The shifter, the cut gates, the SAE driver and DCLK's driver went back to smaller sizes that still keep the row at
VDDA at SAE, and the output latch's set and reset gates share their stacks' DCLK feet. The mean is 2.985 pJ at
typical. The design's own budget of 2.7 pJ is not met and stays in signoff/pending.
