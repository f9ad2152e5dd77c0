Design review
=============

The plan was reviewed from the requirements and the plan alone, before any circuit was drawn. Each finding below
was shown with a failing case and fixed in the plan. A second reading of the plan added the cases S1 and S2. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pattern of 32 reads and writes, run as one transient of the whole macro, would take longer than the
       30 minutes that one signoff run is given, so the function rows would fail on a working macro.
     - high
     - The pattern bench is a command that runs the checkerboard half (from the inverse image) and the inverse half
       (from the checkerboard image, set by .ic) as two ngspice runs side by side. Every bench sets its own time
       limit above its measured time.
     - pattern bench at every corner in CI. Its measured time is in the error budget.
   * - R2
     - The worst read case of the supply ranges (VDD 1.14 V with VDDA 1.40 V, fast or fs, hot) and the worst write
       case (VDD 1.26 V with VDDA 1.38 V, sf, cold) were never simulated, and one read of a word cannot show that
       the read flipped it.
     - high
     - The read bench counts the cells that its reads change, from each word's cells before and after its reads
       (word 15 is read twice, and word 0 once since the mask's cycles were added). Rows of the project's own add
       the noise margin and read errors at those crossings.
     - read bench counts changed cells. Rows of the project's own: snm_crossing (fast and fs, 1.14/1.40 V, -40 and
       85 C), read_crossing_boost (fast and fs, 85 C, 1.14/1.40 V) and read_crossing_write (sf, -40 C,
       1.26/1.38 V). Their figures and the crossing runs are in doc/crossings.md.
   * - R3
     - The offset budget counted only the input pair's threshold, and with minimum latch devices the kit's
       coefficients give about 12.5 mV input-referred.
     - high
     - Input devices of 2 um2 at L of 0.5 um, latch NMOS of 1 um2 and latch PMOS of 0.5 um2, with the offset
       budget as a root sum of squares.
     - offset row, 40 samples at typical: 5.91 mV on the extracted column in the CI run of d6158cc.
   * - R4
     - There was no internal clock, so latches on the CLK pin would open at the falling edge while WLEN and WE
       still saw the clock high.
     - medium
     - nutsa_ctrl drives CLKI, which clocks the input latches and the delay chain. The chain cuts the wordline
       before CLK falls.
     - pattern bench, inputs changed one hold time after each edge, double wordlines counted.
   * - R5
     - The hold time at the fast corner is close to a flip-flop's clock-to-Q, and nothing checked it.
     - medium
     - Setup and hold at every corner go in the datasheet. The benches change inputs one hold time after each edge.
       The BIST flow carries setup and hold as output delays.
     - setup and hold rows at every corner; pattern and read benches at fast and fs with inputs changed at the
       published hold; flow_hold row, 0.124 ns of hold slack at the slow library corner in the CI run of d6158cc.
   * - R6
     - Input and output latches start metastable after the operating point, so standby would measure crowbar
       current and the pattern bench would count false Q edges.
     - medium
     - Every whole-macro deck sets its bitcells and output latches by .ic. Input latches are transparent while CLK
       is low, so their inputs set them. Counting starts at the first rising edge.
     - standby row, early Q edges of the pattern bench.
   * - R7
     - With the kit's Metal2 coefficients the bitline load is 41 to 44 fF, not 35 fF, which left the split at sf
       and 85 C near 97 mV.
     - medium
     - The bitline is budgeted at 45 fF and the chain is set at sf and 85 C.
     - split row at every corner.
   * - R8
     - The energy table left out the sense pairs' common-source charge and undercounted the control lines and the
       write bitlines.
     - medium
     - The plan's table became 2.28 pJ a read and 1.86 pJ a write, 2.1 pJ on average against 3.0 pJ.
     - energy row at typical.
   * - R9
     - SAE was gated only by the chain tap and the latched enables, so after a deselected cycle or a write it could
       fire in the next low phase.
     - low
     - SAE and DCLK are gated by the enabled phase, which ends with CLKI. The output latch moves only on a falling
       SO or SOB.
     - misfire count of the read bench's deselected cycle.
   * - R10
     - PCHB rose at every rising edge, so a deselected cycle left the bitlines floating with the clock stopped high.
     - low
     - PCHB is gated by the latched CEN.
     - standby row with the clock held high, read bench deselected cycle.
   * - R11
     - WE and PCHB switched on the same edges, so every write fought the precharge in all 16 columns.
     - low
     - WE waits for PCHB, and PCHB falls only after WE and WLEN are low.
     - energy row, pattern bench.
   * - R12
     - The access budget had no step from CLKI to WLEN.
     - low
     - A step of 0.20 ns is budgeted, 1.71 ns in all.
     - access row at every corner.
   * - S1
     - Writability was never tested with mismatch. A 0.15 by 0.13 um access device has a threshold sigma of about
       28 mV, so a weak cell at the smallest boost (sf, -40 C, 1.26/1.38 V) could pass every nominal row and still
       not be writable.
     - high
     - A write-margin bench of two half-cells with the true bitline grounded, 40 samples at that crossing, requires
       mean minus 3 sigma above zero. The weak-cell write bench hangs two cells on column 0 with all six devices
       3 sigma toward a failed write, each weaker than the mean-minus-3-sigma cell, and writes them both ways in
       the wordline window that the macro's own control and drivers make.
     - write_margin and weak_write rows of the project's own, at sf, -40 C and 1.26/1.38 V.
   * - S2
     - The setup time is published and used as an output delay in the BIST's timing, but no bench measures or
       applies it. A setup that is 0.1 ns too short at the slow corner would let an old wordline rise with the new
       one on a write.
     - medium
     - The setup bench moves A, CEN and WEN in both directions across one edge through the input latches,
       control, predecoders and wordline drivers, and finds by bisection the latest change at which the new state
       acts cleanly and the earliest at which the old one does: its wordline or WE on time within 20 ps, and no
       other wordline or WE above 0.1 V. The published setup (0.10 ns) and hold (0.15 ns) are rows at every
       corner. The read bench changes A and D at the published setup before one write, and A, CEN, WEN and D
       before one read. Every bench changes its inputs at the published hold.
     - setup and hold rows of the project's own, and the read bench's cycles 1 and 3 at every corner.

Review of the whole macro
-------------------------

The whole macro was read at the five corners and both temperature ends from the read bench's waveforms on the
schematic, and each block's shortest bench was run at the crossings of the supply, temperature and cap ranges
(doc/crossings.md). The findings below changed the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Every row passed, yet SAE came 0.20 to 0.37 ns after the 120 mV point, so the split at SAE was 497 to
       941 mV, and the wordline stayed on 0.3 to 0.6 ns past SAE. One bitline of every column fell to ground on
       every read, a read cost 3.4 to 4.6 pJ, and at the slow corner and 85 C the wordline fell after CLK.
     - high
     - SAE follows a dummy wordline driven from the uncut window start, two stages later, the read cut starts two
       stages after the window opens so that the wordline falls just after SAE, DCLK rises with SAE, and the write cut keeps its
       own long chain. The sense pair's kickback, which pulls both floating bitlines down by about half of VDD,
       sets the read energy more than the cell's swing, and the amplifier's inner-node resets, which were a third
       of SAE's load and 0.5 pJ a read, were taken out (doc/notes/sense-timing-and-kickback.md).
     - read bench at every corner, printing the split at SAE, the swing at the cut and both energies; the split,
       access, energy and stretch rows; weak_write for the write window; the planted fault sae_early_tap.
   * - C1
     - The offset sigma was 8.05 mV at the fast corner and 85 C, above the 8 mV limit, which is judged at typical
       only.
     - high
     - The inner-node resets were taken out, and the offset bench holds its bitlines at the common mode that the
       new timing gives at SAE (80 mV below VDD at typical).
     - offset_fast row of the project's own, 40 samples at the fast corner.
   * - C2
     - A wordline driver whose output PMOS takes its gate from the VDD-domain NAND3 draws 3.8 uA in standby at
       the fast corner's own supplies, inside the 5 uA limit, but 31 uA at VDD 1.14 V with VDDA 1.40 V, where its
       gate drive is 0.26 V.
     - medium
     - The largest boost is made a standby row of its own.
     - standby_boost row at the fast corner, 85 C, 1.14/1.40 V; the planted fault wldrv_vdd_gate.
   * - C3
     - With no reset on the amplifier's inner nodes, XL, XR and the tail have no DC path while SAE is low, and the
       read bench's operating point failed at sf and -40 C. Weak resets of 0.15/0.50 um gave the nodes a path but
       raised the offset sigma at the fast corner to 8.43 mV (schematic) and 8.59 mV (extracted).
     - medium
     - The resets stay out. The macro's decks (read, standby, weak-cell write, pattern) start their transient from
       the .ic states with uic and settle before the first edge.
     - read bench at sf and -40 C; offset and offset_fast rows.

Review of the model, the BIST and its flow
------------------------------------------

Before the model and the BIST were written, their plan was read by a reviewer with no part in it: the model's
equations and parameters, the BIST's sequences and bench, and the flow's constraints. Each finding was worked as a
case with numbers or a cycle-by-cycle sequence. All were taken into the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - In Icarus the BIST's registers change A, CEN, WEN and D 0 ns after each edge, inside the macro's 0.15 ns
       hold, so the model would corrupt every word and the bench would end on an all-X memory.
     - high
     - Every BIST output reaches the model through a 0.5 ns transport delay, which the flow guarantees as an
       arrival between the hold time and the period less the setup time. A change at exactly the hold time is
       legal in the model, and the bench adds the model's rule breaks to its failures.
     - bist bench (model_violations); flow_setup and flow_hold rows.
   * - M2
     - A compare written as an if drops an unknown Q, so an all-X read passes, and a reset test that looks only
       once after reset misses an X that reaches fail later.
     - high
     - fail is set by fail | (check & (q != expected)), with no if. The bench counts an unknown Q at any compare
       strobe, and the reset test checks all 29 outputs on every edge until done.
     - bist bench cases clean and unknown_cell_word7; bist_reset row.
   * - M3
     - One stuck-at cell at word 15 lets through a BIST whose failing address is off by one in the read-only
       elements, whose checkerboard compare is dead, or whose counter stops at 14 in the up elements only, and a
       counter that never finishes hangs the bench.
     - medium
     - A pin scoreboard (224 enabled cycles, 7 reads and 7 writes of every word, in order with their data),
       stuck-at-0 and stuck-at-1 cells at words 0 and 15, cells flipped in the checkerboard phase and in the last
       read, a first-failure case and a watchdog.
     - bist bench, ten cases; the planted fault bist_counter_14.
   * - M4
     - The BIST bench had no source for the model's parameters, and typed-in numbers are not parameters from the
       corner's block benches.
     - medium
     - The bist bench lists the cells and runs the model's block benches at typical before Icarus.
     - bist bench.
   * - M5
     - A CEN that rises inside the setup window, or falls inside the hold window of a deselected edge, can start
       an access in the macro, and a WEN change inside hold can write, while the model ignored all three.
     - medium
     - A CEN change inside either window breaks a rule whatever its value. A broken CEN, A or WEN rule sets the
       addressed word (every word when A is broken) and Q unknown.
     - model rule tests in pytest (tests/test_model_rules.py).
   * - M6
     - The access row moves only by tau ln k for a split that is wrong by a factor k, so the model's split, its
       cell current and capacitance are not held to anything, and the decision used the split rather than the
       split less the column's offset.
     - medium
     - The model bench prints the model's split at SAE against the transistor read's and their difference. The
       decision runs from the split less the column's offset, signed by the data. No row is set on the split: it
       sets only the X rule, where it stands 230 mV and more against offsets of 5 to 6 mV sigma.
     - model bench figures split_mv, split_transistor_mv and split_error_pct at every corner.
   * - M7
     - DCLK was not in the model, so at a corner where the decision came before DCLK the model's Q would be early.
     - medium
     - The control bench measures CLK to DCLK, and each Q bit moves at the later of its decision and DCLK, plus
       the latch delay of its own direction (Q rising and falling measured apart).
     - model row at every corner.
   * - M8
     - The flow timed only CLK, the macro pins and Q, so rst_n and the status outputs were unconstrained and the
       slacks the worst of a subset.
     - medium
     - rst_n has an input delay, the status outputs have output delays, and the flow script fails on an
       unconstrained endpoint.
     - flow bench.
   * - M9
     - An input delay of 2.2 ns on Q is below the worst measured access with the 5 % derate (2.21 ns) and far
       below the 3.0 ns that the macro is specified to.
     - low
     - Q's input delay is 3.0 ns, the specification's limit.
     - flow_setup row.
   * - M10
     - Liberty's fanout limit of 8 binds the clock leaves on the kit, and the violation count left out slew,
       capacitance and fanout.
     - low
     - CTS_CLUSTER_SIZE of 8 at most, CTS_BUF_DISTANCE and HOLD_SLACK_MARGIN are set, and the flow counts slew,
       capacitance and fanout violations with the routing and antenna ones.
     - flow_violations row.
   * - M11
     - Half the wordline rise was added to CLK-to-wordline, which already ends at the wordline's midpoint, so the
       split started late by a quarter to a half of the rise.
     - low
     - The cell current's effective start is fitted from the sense bench, whose wordline comes from a real driver
       into a row's load.
     - model bench figure wl_start_ns.
   * - M12
     - The clock-phase rules had no parameters.
     - low
     - The control bench measures the read and write cuts, the bitline bench the restore time and the write time,
       and the model breaks a rule when CLK falls before a read's decision or cut, before a written cell flips, or
       rises again before the bitlines are restored.
     - model rule tests short_high, short_low and short_write.
   * - M13
     - The model row runs each corner at its own temperature, so the fastest (fast, -40 C) and slowest (slow,
       85 C) reads are never compared.
     - low
     - Rows of the project's own, model_slow_hot and model_fast_cold, hold the model to the transistors at slow and
       85 C and at fast and -40 C, the temperature ends that the model row's own corners leave out.
     - model_slow_hot and model_fast_cold rows.
   * - M14
     - A model that reads A at the decision would give the next word in a read-only pass.
     - low
     - The model captures A, CEN, WEN and D at the edge.
     - bist bench scoreboard.
   * - M15
     - The reset test's outputs were not listed, and A, WEN and D without a reset would stay unknown.
     - low
     - All 29 outputs have reset values and are checked.
     - bist_reset row.
   * - M16
     - A checkerboard of equal words is stripes.
     - low
     - Word w holds bit b = (w + b) mod 2, as in the pattern bench.
     - bist bench scoreboard.

Review of version 1
-------------------

The landed macro was read as a designer would, from its netlists, its drawn column and extraction, and the read
bench's waveforms at typical and at slow and 85 C. Every row passed; these findings are what no row measured.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The boost was nearly idle: the read wordline stood above VDD for 37 to 86 ps and was 0.22 to 0.29 V below
       VDD when SAE fired, because the read cut was two small inverters after the window's start.
     - high
     - SAE and the read cut come from a replica row. The cut is launched from the replica driver's output-stage
       gate, once its shifter has turned, and the row stands at VDDA when SAE fires.
     - wordline_at_sae row (read bench, every corner, both temperature ends); swing_at_cut row, missed and listed in
       signoff/pending; boost-off rows access_boost_off and read_boost_off; the boost's gain in the error budget.
   * - V2
     - The dummy wordline carried 7 fF against a real row's 35 to 45 fF, and two fixed inverters made up the
       difference.
     - medium
     - The replica row is the row driver's own device table (nutsa_rowrep) into 32 access gates on tied-off cells
       and a real row's wire, less the SAE gate that it drives. It fires on reads only.
     - split, split_window and wordline_at_sae rows at every corner.
   * - V3
     - CLKI to WLEN took 0.44 and 0.61 ns because the window waited for PCHB's full swing.
     - medium
     - WLEN starts from the enable through one AOI gate that also takes the read cut. PCHB is off before the row
       reaches half VDDA, and still falls only after WLEN, WE and now SAE are low.
     - access, access_stretch and access_budget rows; pchb_margin_mv printed by the read bench.
   * - V4
     - Q fell 0.48 ns after the decision at slow and 85 C, so the access missed the 2.0 ns stretch row.
     - medium
     - QN and QI are pulled up by PMOS from DCLK-gated NANDs after the skewed SET and RST stages, with minimum
       keepers and a dummy of Q's driver on QI.
     - access_stretch row at every corner; Q glitches counted in read.errors; planted fault outlatch_pullup_swapped.
   * - V5
     - The kickback took both floating bitlines down by 0.48 to 0.64 V, and the energy row held by 0.08 pJ.
     - high
     - Energy budgeted term by term. The precharge now waits for SAE to fall, so the amplifiers reset before the
       bitlines are restored, which saved 0.24 pJ a read. The pair and latch were kept after the sizing
       calculation in the error budget.
     - energy row; energy_budget row (2.7 pJ), missed and listed in signoff/pending; dip_mv printed at every corner.
   * - V6
     - The drawn amplifier had a nominal offset of -5.64 mV from uneven wire capacitance.
     - high
     - The amplifier is drawn as a half and its mirror about the centre line, with the tail, SAE, D and the supplies
       on that line; the input pair keeps four 2 um fingers a side, the latch pull-downs one 3 um finger a side.
     - offset_nominal row (typical and fast); planted layout fault bl_trim_swapped; offset and offset_fast rows.
   * - V7
     - A write's wordline fell after CLK had fallen at the slow corner.
     - high
     - The write cut is five long-channel stages from PCHB, and a write's row waits for PCHB as WE does; a read's
       window no longer waits for PCHB.
     - write_cut row at every corner; weak_write and weak_write_boost_off rows.
   * - V8
     - The BIST caught a deceptive destructive read (the read returns the right value, then the cell flips) 0 times
       in 7, and 30 of 600 coupling faults between neighbouring bits of one word.
     - high
     - Every read of March C- is repeated, the checkerboard is written and read again after its inverse, and two
       masked-write elements follow. The BIST bench injects each fault type into the model's array.
     - bist_bench row; the BIST bench's table of caught faults by type, with its one listed miss (doc/bist.md).
   * - V9
     - The flow's slacks held only because the macro's pins were timed against an ideal clock; at the BIST's own
       clock latency the q to fail_address setup slack was -0.35 ns at slow.
     - high
     - The macro's pins are timed against a virtual clock with the tree's measured insertion delay and 0.10 ns of
       uncertainty, q is registered in the BIST, and the q input delay spans the earliest and the latest bit.
     - flow_setup, flow_hold and flow_violations rows.
   * - V10
     - The model flagged an input that changed exactly at the published 0.10 ns setup, could not run in a user's
       zero-delay simulation, and had no port-only stub.
     - medium
     - The setup check allows the hold check's 1 fs; the plusarg +nutsa_zero_delay; rtl/nutsa_macro_stub.sv for
       synthesis and rtl/nutsa_macro.sv, the cell name for simulation.
     - rule tests legal_setup_read and legal_setup_write, the zero-delay rule test and the BIST bench's zero-delay
       case; the wrapper test.
   * - V11
     - The datasheet's minimum access was above the earliest bit, its minimum CLK high and low were the half period,
       and the README said that the write window ends well before CLK falls.
     - low
     - The minimum access is the earliest Q bit of any read at every corner and temperature, and the clock phases
       are what the circuit's own sequence takes at each corner, all from the read bench.
     - datasheet figures naming the CI run.

Review of the version 2 plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Version 1 took 305 CPU minutes, which a 2-core machine cannot finish in 120 minutes, and version 2 adds runs.
     - high
     - KLU for every simulation; boost off judged in CI only where it is weakest, its other corners in
       `make boostoff`; each bench's CPU time recorded.
     - CPU table of the error budget, from the CI run.
   * - P2
     - Isolation devices at the pair's gates starve the pair, and a pair small enough for a 0.15 V dip gives about
       8.5 mV of offset at fast.
     - high
     - No isolation devices. Pair, latch, dip, offset and decision time are weighed in one calculation, and the split
       floor covers the kickback's loss and six sigma of the offset.
     - split and split_window rows; offset and offset_fast rows; dip_mv printed.
   * - P3
     - A read cut started from SAE comes about 0.3 ns late and costs about 0.3 pJ a read.
     - high
     - The read cut is launched from the replica driver, ahead of SAE.
     - wordline_at_sae and swing_at_cut rows; energy row.
   * - P4
     - The access budget had no margin, left out 60 ps between the measuring points, and budgeted Q's two edges as
       one.
     - medium
     - The budget is 1.69 ns at slow and 85 C with Q's edges apart and 0.10 ns of named margin.
     - access_budget row.
   * - P5
     - Pull-ups on QN and QI gated straight from SO and SOB turn on when the losing side dips, so Q glitches.
     - medium
     - The pull-ups are driven from the skewed SET and RST stages through DCLK-gated NANDs, with equal loads on QN
       and QI.
     - Q glitches counted in read.errors; planted fault outlatch_pullup_swapped.

Review of the read path in progress
-----------------------------------

The read path of version 2 at commit f429c63 was read from the read bench's waveforms at typical and at slow and
85 C, its figures at every corner, the timing netlist, the device tables, the open items and the error budget. The
boost worked and the access at slow and 85 C was 1.62 ns. These findings stood between it and the mask and the
drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The mean energy was 2.981 pJ against 3.0 pJ at typical and 27 C. The sense pair's inversion charge pulled
       both bitlines of every column down by 0.58 to 0.75 V on each read, and their restore was 1.58 pJ of a
       3.81 pJ read. The pair was 4 um2 a side because the latch pull-downs' threshold weighed 1.36 against the
       pair's 1.00 in the offset.
     - high
     - The tail is 0.7 um, so the pair stays saturated and gains before the latch turns, and the pair is 2 um2 a
       side in four 1 um fingers. The latch pull-ups and the resets are 1 um. The row driver's output PMOS is
       4.0/0.15 um and the SAE driver 10/5 um, so the row still stands at VDDA when the earlier SAE fires. A read
       costs 3.35 pJ and the mean is 2.694 pJ (CI run of commit eb16ddd); the offset sigma at fast is 7.40 mV,
       over the design's 7 mV and listed in signoff/pending.
     - energy and energy_budget rows at typical; dip_mv printed by the read bench at every corner; offset,
       offset_fast and offset_nominal rows on the new extraction; wordline_at_sae and split_window rows.
   * - W2
     - The published setup of 0.10 ns was false at slow and -40 C, where WEN rising needed 0.162 ns, because a
       read's window starts at the enable and the latched WEN reached the window gate two stages after the latch.
     - high
     - The window gate takes WEN from the latch's complement output through one inverter, and the enable NOR takes
       CENL nearest its output.
     - setup and hold rows at the five corners.
   * - W3
     - The checkerboard at 500 MHz failed with 224 errors at typical. SAE fell 0.5 ns after CLK fell, waiting for
       the replica row, and the write cut's chain of five long stages was still low when the next enable rose.
     - medium
     - SAE, DCLK and WE end with the enable as CLK falls. The write cut is three stages that are slow only on the
       cutting edge, so the chain is ready again within a 1 ns low phase, and it reaches the window on writes only.
       At 500 MHz the enable ends a write's window as CLK falls.
     - function_500 stretch row at typical; the 500 MHz pattern at slow and fast, run outside CI and recorded in
       the error budget.
   * - W4
     - CI took 246 CPU minutes, so a 2-core machine could not finish it in 120 minutes. The early-SAE fault reran
       the split row at ten corner and temperature points.
     - high
     - The pattern bench steps at 50 ps, which counted the same errors as 20 ps on a planted failure. The early-SAE
       fault is judged on a split row at typical alone and the output latch's fault on the access budget at slow
       and 85 C, each one read. .ci/run prints its own CPU time.
     - CPU table of the error budget: 193 CPU minutes in the CI run of commit eb16ddd. With the mask, 199.4 to 208.3
       CPU minutes in three CI runs of the same figures, and on a slower machine 356.3 (commit d985ed3) and 358.9
       (commit 7d01dc1, with coarser steps in the offset searches) CPU minutes, listed in signoff/pending (ci_cpu)
       with three attempts.

Review of the plan for the mask and the drawn macro
---------------------------------------------------

A reader with no part in the plan looked for failures in the mask and the drawn macro before either was built.
The findings that belong to the mask are below; D3 to D5 belong to the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The energy row held by 19 fJ, and the mask's latches were to add 0.07 to 0.14 pJ on the clock.
     - high
     - The read path's repair freed 0.46 pJ a read first (W1). The 32 data and mask latches sit on a data clock of
       their own that rises only on an enabled write, so reads and deselected cycles do not clock them. The mean is
       2.787 pJ at typical (CI run of commit 7da7a52), within the specification's 3.0 pJ and over the design's 2.7 pJ, which stands in
       signoff/pending (doc/notes/energy-of-the-mask.md).
     - energy and energy_budget rows; the energy terms of the error budget.
   * - D2
     - A write enable of each column's own could not be drawn, since WE runs on Metal3 across the column's full
       width.
     - high
     - WE stays shared. Each bit's mask gate drives the write driver's two data gates, DT and DC, both low on a
       masked bit, in place of D and the column's local inverter; DT and DC run as a mirrored pair, and the column
       was redrawn and signed again.
     - masked_write row at every corner and both temperature ends and masked_write_typical with its planted fault
       mask_ignored; column.toml with its layout fault; offset, offset_fast and offset_nominal rows on the new
       extraction.
