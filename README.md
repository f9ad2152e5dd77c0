# Nutsa

Nutsa is a 256-bit synchronous single-port 6T SRAM macro, 16 words of 16 bits, in IHP SG13G2 with sg13_lv devices
only. It serves as the operand scratchpad of a vector unit and runs at 250 MHz. The selected wordline is driven to a
second rail, VDDA, above the core supply, so the accessed cells draw more read current and the bitline split needed
by the sense amplifiers arrives earlier.

```
        A[3:0] CEN WEN D[15:0] BWEN[15:0]        CLK
                 |                                |
          +------v------+                  +------v------+     +--------------+
          | input       |<--CLKI, CLKD-----| nutsa_ctrl  |<----| replica row  |
          | latches x38,|                  |             |---->| and write    |
          | mask gates  |                  +--+--+--+--+-+     | cut chain    |
          +--+-------+--+          WLEN       |  |  |  |       +--------------+
             |       |             +----------+  |  |  | SAE, DCLK
      A,AB   |       | DT, DC      |     PCHB, WE |  |
   +---------v---+   |        +----v----------------v-----------------------+
   | predecoders |   |        | 16 columns: 16 bitcells, precharge,         |
   | 2 x NOR 2:4 |   +------->| write driver, strong-arm sense amplifier    |
   +------+------+            +-----^---------------------------+-----------+
          |                         |                           | SO, SOB
   +------v------+  WL[15:0]        |                    +------v------+
   | 16 wordline +------------------+                    | 16 output   |---> Q[15:0]
   | drivers     | to VDDA                               | latches     |
   +-------------+                                       +-------------+
        VDDA
```

While CLK is low the bitlines precharge. At the rising edge the input latches close, the precharge turns off, and
on a read the addressed wordline rises to VDDA together with a replica row, a row driver of the same cell into a
real row's load. The replica row fires the sense amplifiers and opens the output latches when it stands near VDDA,
and its driver launches the cut of the selected row, which falls back through half VDDA 0.12 to 0.20 ns after the
sense amplifiers fire. A write's row rises once the precharge is off, after its write drivers, and is cut by a
chain of three stages from the precharge. A write stores only the bits whose BWEN is low: each bit's mask gate
holds both data inputs of its column's write driver low on a masked bit, so that column's bitlines stay precharged
while the shared write enable fires. The sense amplifiers reset
as CLK falls, and the precharge starts again once they have, so the macro also runs at 500 MHz. A cycle with CEN
high does nothing and Q holds. A user without a second rail ties VDDA to VDD; the macro then reads and writes at
every corner, a little slower. The 32 data and mask latches have a clock of their own, gated from the CEN and WEN
pins, that closes them only on enabled writes.

The macro comes with a real-number model in SystemVerilog (rtl/nutsa_model.sv), whose delays, cell current, bitline
capacitance and sense offset are measured at each corner by block benches of the macro's own cells and which is held
to a transistor read of the whole macro. It runs timed or in a zero-delay mode for a user's RTL, and
rtl/nutsa_macro.sv and rtl/nutsa_macro_stub.sv give the macro's cell name for simulation and synthesis
(doc/simulation.md). A BIST (rtl/nutsa_bist.sv) runs March C- with every read repeated, a checkerboard pair and
masked writes through the macro's pins and goes through the kit's OpenROAD flow. doc/datasheet.md is the reference for users
of the macro.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, precharge while low, access while high |
| A[3:0] | input | word address, captured at the rising edge |
| CEN | input | chip enable, active low, captured at the rising edge |
| WEN | input | write enable, active low, captured at the rising edge |
| D[15:0] | input | write data, captured at the rising edge |
| BWEN[15:0] | input | bit-write enable, active low, captured at the rising edge with D |
| Q[15:0] | output | read data, changes only after sense enable of a read |
| VDD | supply | core, 1.14 V to 1.26 V |
| VDDA | supply | wordline, 1.30 V to 1.40 V, at least 0.12 V above VDD, or tied to VDD with the boost off |
| VSS | supply | ground |

A, CEN and WEN are captured by latches on CLKI, and D and BWEN by latches on the data clock, which closes them only
on enabled writes. Every input must be stable from the setup time before CLK rises to the hold time after it, both
at the pins: 0.10 ns and 0.15 ns at every corner. The setup and hold rows hold A, CEN and WEN to these figures,
measured by the setup bench. D and BWEN are not swept there; the read bench changes A and D one setup time before
the edge of a write, A, CEN, WEN and D one setup time before the edge of a read, and WEN and half of BWEN one setup
time before a masked write, and every input one hold time after each edge. It measures what it applied at the pins:
in the CI run named under Results the longest setup given to any pin was 0.096 to 0.101 ns and the longest hold
0.152 to 0.166 ns, over its 16 points. CEN and WEN carry more gate than the other pins, so their buffers are later,
and the bench moves them 22 ps later than A, D and BWEN (doc/notes/read-bench-skew.md).

## Results

The figures below are from the CI run (`.ci/run`, which calls `signoff run` on signoff/nutsa.toml and
signoff/column.toml) of 2026-12-26 in a fresh clone of commit 7d01dc1 with an empty HOME and a copy of the shared
folder beside it. The column is the drawn one, redrawn for the mask, extracted with its capacitance and simulated in
all 16 column positions of the macro; the rest of the macro is the schematic. column.toml ended in SIGNOFF PASS.
nutsa.toml ended in SIGNOFF OPEN: every row but three is met, and the three missed (the swing at the read cut, and
the design's energy and standby budgets) are open items of signoff/pending. Its seven planted faults were all
caught. The run took 49 min 27 s on 8 cores and 358.9 CPU minutes, as .ci/run prints it, on a machine slower than
the one on which the same circuits took 199.4 to 208.3 CPU minutes (CI runs of commits 7da7a52, bd78545 and
d5fc09a, which printed the same figures but the offsets); the 200-minute budget stands in signoff/pending
(doc/notes/cpu-of-the-mask.md). doc/error_budget.md gives each corner's figures and each bench's share of the CPU
time, and doc/datasheet.md the pins and timing. The read rows (access, split and wordline at SAE, swing at the cut)
come from the read bench's reads of words 0 and 15.

| Row (signoff/nutsa.toml) | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Read access time, CLK rise to Q valid, extracted column | at most 3 ns | 1.5201 ns | slow temp=85 | met |
| Checkerboard then inverse, all 16 words written and read at 250 MHz | at most 0 | 0 | typical | met |
| Checkerboard then inverse at 250 MHz, typical corner | at most 0 | 0 | typical | met |
| Sense amplifier input offset sigma, untrimmed, extracted column | at most 8 mV | 6.3401 mV | typical, sigma of 40 samples | met |
| Bitline split at sense enable | at least 50 mV | 212.21 mV | sf temp=85 | met |
| Read static noise margin, wordline at VDDA, mean minus 3 sigma | at least 20 mV | 182.48 mV | fast temp=85, 3sigma of 40 samples | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA | at most 5 uA | 1.5792 uA | fast | met |
| Mean energy of a read and a write, VDD plus VDDA | at most 3 pJ | 2.7874 pJ | typical | met |
| Model access time against the transistors | at most 10 % | 4.9408 % | slow | met |
| Self-checking BIST bench around the model, failures | at most 0 | 0 | typical | met |
| BIST outputs unknown after reset | at most 0 | 0 | typical | met |
| BIST routed, DRC and antenna violations | at most 0 | 0 | typical | met |
| BIST worst setup slack, slow and fast, 5% derate | at least 0 ns | 1.1244 ns | typical | met |
| BIST worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.14201 ns | typical | met |
| Read access time, extracted column, stretch | at most 2 ns | 1.5201 ns | slow temp=85 | met (stretch) |
| Checkerboard then inverse at 500 MHz, typical corner, stretch | at most 0 | 0 | typical tclk=2e-09 | met (stretch) |
| Write margin of two half-cells, mean minus 3 sigma, smallest boost | at least 0 mV | 479.11 mV | sf temp=-40 vdd=1.26 vdda=1.38, 3sigma of 40 samples | met |
| Read static noise margin, mean minus 3 sigma, largest boost, fast and fs at both temperature ends | at least 20 mV | 123.7 mV | fs temp=85 vdd=1.14 vdda=1.4, 3sigma of 40 samples | met |
| Wrong Q bits, cells that a read changed, and misfires, largest boost | at most 0 | 0 | fast temp=85 vdd=1.14 vdda=1.4 | met |
| Wrong Q bits, cells that a read changed, and misfires, smallest boost | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.38 | met |
| Sense amplifier input offset sigma, untrimmed, fast corner | at most 8 mV | 7.4786 mV | fast, sigma of 40 samples | met |
| Sense amplifier input offset with no mismatch, extracted column, its output latch and routes as the load | at least -1, at most 1 mV | -0.058594 mV | typical | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA, largest boost | at most 5 uA | 1.4732 uA | fast temp=85 vdd=1.14 vdda=1.4 | met |
| Setup time of A, CEN and WEN to CLK rise, worst pin and direction, at the five corners' own temperatures | at most 0.1 ns | 0.08875 ns | slow | met |
| Hold time of A, CEN and WEN after CLK rise, worst pin and direction, at the five corners' own temperatures | at most 0.15 ns | 0.071038 ns | slow | met |
| Model access time against the transistors, slow corner at 85 C | at most 10 % | 0.59046 % | slow temp=85 | met |
| Model access time against the transistors, fast corner at -40 C | at most 10 % | 1.0641 % | fast temp=-40 | met |
| Two cells with all six devices 3 sigma toward a failed write, written both ways in the real wordline window | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.38 | met |
| Selected wordline when SAE rises, share of VDDA, lowest read | at least 95 % | 95.016 % | fs temp=85 | met |
| Bitline swing at the read cut less the split at SAE, largest read and column | at most 50 mV | 554.05 mV | fast temp=-40 | missed |
| A write's wordline below half VDDA before CLK falls, 250 MHz | at least 0.2 ns | 0.55297 ns | slow temp=85 | met |
| Mean energy of a read and a write, VDD plus VDDA, design budget | at most 2.7 pJ | 2.7874 pJ | typical | missed |
| Bitline split at sense enable, typical corner | at least 50 mV | 231.51 mV | typical | met |
| Bitline split at SAE within the design's window | at least 100, at most 250 mV | 247.78 mV | fs temp=-40 | met |
| Read access time with VDDA tied to VDD | at most 3 ns | 1.5649 ns | slow temp=85 vdd=1.14 vdda=1.14 | met |
| Wrong Q bits, changed cells, misfires and Q glitches with VDDA tied to VDD | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.26 | met |
| Two 3-sigma weak cells written both ways with VDDA tied to VDD | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.26 | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA, design budget | at most 1.5 uA | 1.5792 uA | fast | missed |
| Read access time, design budget | at most 1.69 ns | 1.5201 ns | slow temp=85 | met |
| Cells wrong after a masked write of word 15 and one of word 0 under the complementary mask: masked cells changed and unmasked cells left | at most 0 | 0 | typical temp=-40 | met |
| Cells wrong after the two masked writes, typical corner | at most 0 | 0 | typical | met |

The table is spec/table.md of that run, condensed. "Met" there is signoff's word for the macro's schematic
periphery; every column in it is the extracted one. The column's own row (column.toml) wrote and read a 0 and a 1
with no error at typical, slow and fast.

Every open item stands in signoff/pending with its best figure and reason. The swing at the cut is missed because
the row must stand at VDDA when SAE fires, and its fall takes the WLEN gate, its NAND3 and both shifter stages, so
the lower bitline falls 464 to 554 mV further than the split before the row is off. The mask's sixteen latches and
its data clock take the mean energy to 2.787 pJ and the standby current to 1.579 uA, over the design's 2.7 pJ and
1.5 uA and inside the specification's 3.0 pJ and 5 uA (doc/notes/energy-of-the-mask.md,
doc/notes/standby-of-the-mask.md). Four steps of the access budget at slow and 85 C are over their share while the
whole access is 0.17 ns inside it, and the offset sigma at fast, 7.48 mV, is over the design's 7 mV while inside the
specification's 8 mV. The boost is worth 27 ps of access at typical and 45 ps at slow and 85 C: SAE follows the
replica row, whose rise follows VDDA, and waits for the row to stand at VDDA, so the boost widens the split at SAE
rather than moving SAE earlier. A sense enable timed from a replica bitline, which would follow the boosted cell
current, is the way to turn the split into speed; it is not built.

The planted faults and the rows that catch them: SAE taken from the window's start (sae_early_tap) fails the split
row at typical; the driver's output PMOS gated from the VDD domain (wldrv_vdd_gate) the standby row at the largest
boost; the read cut taken from the window's start (cut_at_window_start) the read errors at the smallest boost; the
output latch's QN pull-up gated from the set side (outlatch_pullup_swapped) the access budget at slow and 85 C;
BLB's trim drawn on BL (bl_trim_swapped) the nominal offset; column 5's mask gate fed from ground in place of its
BWEN latch (mask_ignored) the masked writes at typical; the sense pair's crossover wired straight
(sense_pair_straight, column.toml) LVS; and the BIST's counter ending at word 14 (bist_counter_14) the BIST bench.
Each is judged on the runs of one row, at one corner for all but the nominal offset's two, so the seven faults of
nutsa.toml took 302 s of the run.

The column is 4.30 by 63.91 um, 274.81 um2 (column.area_um2 of the same CI run, extracted). Sixteen columns are
68.8 by 63.91 um, 4,397 um2. The periphery (17 row drivers with the replica, two predecoders, the timing block, 38
input latches, 16 mask gates and 16 output latches, 1,280 devices) is not drawn. At the density of the kit's
sg13g2_inv_1, 2.7 um2 a device, it would take about 3,460 um2 before routing, so the macro is estimated at about
7,850 um2.

## Building and testing

`make` netlists the leaf schematics, draws the column and runs the read bench at typical. `make test` runs the pytest
cases of the measurement code and of the model's rules, and then `signoff run` on each configuration in signoff/;
`.ci/run` installs what the tests import, prints the open items of signoff/pending, calls `make test` and
prints its own CPU time, the shell's and its children's, at the end. These
targets run one bench or record outside CI:

| Target | Runs |
|---|---|
| `make kickback` | the sense pair's kickback bench at typical |
| `make boostoff` | the read bench with VDDA tied to VDD at every corner and both temperature ends |
| `make bist` | the BIST's testbench around the model, on the model's block benches at typical |
| `make flow` | the BIST through the kit's OpenROAD flow, in build/flow |
| `make records` | March C- and random traffic on the model at each corner's parameters, written to doc/records.md |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and corner ranges (doc/crossings.md) |

`python3 doc/plots.py RUN` writes the datasheet's plots from the folder of a sign-off run (build/signoff/nutsa after
`make test`); it imports matplotlib, which CI does not install.

The project needs these tools on the machine: ngspice, xschem, Magic, Icarus Verilog 13, Yosys, the kit's
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with numpy, and `signoff`, the sign-off command that judges every row
of the specification over its corners and mismatch samples. The last line of a signoff run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an item of signoff/pending.

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, typed out by xschem/leaves.py from its device tables |
| spice/ | the column, the row decoder, the wordline stub and the macro, hand-written SPICE above the leaves |
| layout/ | the column drawn in Magic Tcl from the kit's device generators; `make layout` writes build/layout/ |
| benches/ | ngspice decks, and benches/ic.py with the initial states it types out into benches/ic/ |
| nutsa/ | measurement in Python and numpy, the post scripts, and the pattern, model, BIST, flow and records benches |
| rtl/ | the BIST and the real-number model of the macro, in SystemVerilog |
| flow/ | the BIST's OpenROAD configuration, its SDC and the timing script of the flow bench |
| tests/ | pytest cases of the measurement code and of the model's rules, their inputs in tests/cases/, the BIST's testbench in tests/bist/, the model's rule and traffic benches in tests/model/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| crossings/ | the configuration with the mixed process and cap corners, and the script of `make crossings` |
| doc/ | datasheet, error budget, design review, notes on design failures, the drawn column, the BIST and its flow, records and crossings, and the plot script with its plots |
