# Energy of the mask

## Symptom
The mask's sixteen latches and gates took the mean energy of a read and a write at typical and 27 C over the
design's 2.7 pJ. Before the mask it was 2.694 pJ (CI run of commit eb16ddd, read 3.35 pJ, write 2.04 pJ). The
specification's 3.0 pJ still holds.

## Cause
Every data and mask latch spends about 5.4 fJ on its clock in each cycle that clocks it, its local clock inverter
and its input and feedback gates (0.17 pJ for the 32 latches and their driver, the difference between the two
schematic runs of attempts 1 and 2 below). A write also moves four nodes for each bit whose data changes (DL, DLB,
and DT or DC into a 1 um gate and 5.3 fF of track), where the column's own inverter moved two.

## Attempts
All figures are from the read bench at typical and 27 C (`signoff sim signoff/nutsa.toml read --corner typical --at
temp=27 --at vdd=1.2 --at vdda=1.35`).

1. The 32 latches on a data clock of two inverters from CLK, clocked every cycle (circuits of commit e9ff6aa): the
   mean rose by 0.133 pJ on the schematic (2.146 to 2.279 pJ, read 2.813 to 2.904 pJ, write 1.478 to 1.654 pJ),
   which would put the extracted mean near 2.83 pJ.
2. The data clock gated so that the latches close only on an enabled write, from the WEN and CEN latches'
   complements: the read fell to 2.732 pJ and the mean to 2.189 pJ on the schematic, but the gate's load delayed
   CENL and a read after a deselected cycle by 44 ps (gated-data-clock.md).
3. The same gate from latches of its own (commit 9ee7ed0): 2.756 pJ extracted (read 3.283, write 2.230 pJ), but the
   latches took D after its hold at slow and 85 C (gated-data-clock.md).
4. The enable from the pins in one gate, with a clock stage strong enough to close the latches within D's hold at
   slow and 85 C (commit 272ff9e): 2.787 pJ extracted (read 3.275 pJ, write 2.299 pJ).

## State
The gated clock of attempt 4 is kept: reads and deselected cycles no longer clock the 16 data latches that version
2 clocked on every cycle, so a read costs 0.08 pJ less than before the mask, and a write 0.26 pJ more. The design's
2.7 pJ row stands in signoff/pending. A two-phase data latch fed with CLKD and its complement from the gate would
save each latch its local inverter, about a third of its clock charge, and needs a latch cell of its own for D and
BWEN.
