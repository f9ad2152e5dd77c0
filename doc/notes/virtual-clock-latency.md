# The flow dropped the macro clock's latency

## Symptom
The first flow run with the macro's pins on a virtual clock (`signoff sim -j 2 signoff/nutsa.toml flow --corner
typical`, working tree just before commit f9c99e5) gave a hold slack of -0.092 ns at the fast corner, on cen, wen,
a and d against the macro's 0.15 ns hold. The flow's own repair after the clock tree and after global routing had
reported "No hold violations found".

## Cause
The SDC set the virtual clock's latency with `set_clock_latency 0.20`, a network latency. After the clock tree,
the flow runs `set_propagated_clock [all_clocks]`, which also marks the virtual clock propagated and removes its
network latency, so 4_cts.sdc and every later stage timed the macro's pins against a clock edge at 0 ns. The
timing script set the measured latency again, and only it saw the violation.

## Fix
The latency is a source latency (`set_clock_latency -source`), which a propagated clock keeps, and sta.tcl sets
it the same way. The flow then repaired the macro's hold paths, and the next run met hold at both corners.
