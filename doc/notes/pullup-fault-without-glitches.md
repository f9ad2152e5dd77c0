# The swapped pull-up fault stopped glitching Q

## Symptom
The planted fault outlatch_pullup_swapped (MPUN gated from SETB) is recorded with 20 Q glitches at sf, -40 C and
1.26/1.38 V on the latch of commit f429c63. On the latch of commit 4489a67 a patched copy gave no read error and no
glitch there (`signoff sim -j 1 signoff/nutsa.toml read --corner sf --at temp=-40 --at vdd=1.26 --at vdda=1.38`,
extracted column), so read_crossing_write, the row that the fault entry names, no longer fails.

## Cause
With the fault, a set turns MPUN on against the set stack and MNKN. The latch bench's deck at the same corner, run by
hand with the patched table, shows a bit that stays high dipping by 427 mV, short of half VDD. The same patch on the
latch of f429c63 pulled Q fully down (1270 mV). MPUN at 0.15 um length is what changed the outcome: with MPUI and
MPUN back at 0.13 um and every other change kept, Q again dips by 1269 mV. A bit that must rise still waits for DCLK
to fall, so Q arrives late rather than wrong.

## Fix
The fault still fails a row, but a different one. On a patched copy at slow, 85 C and 1.14/1.30 V the access is 1.865 ns
against access_budget's 1.69 ns (step_q 0.561 ns, `signoff sim -j 1 signoff/nutsa.toml read --corner slow --at
temp=85 --at vdd=1.14 --at vdda=1.3`). The fault entry names spec:access_budget now. That row is judged at slow and
85 C alone, and one read there took 2.2 CPU minutes. The patch's context was refreshed to the new table.
