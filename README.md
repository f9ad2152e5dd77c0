# Nutsa

Nutsa is a 256-bit synchronous single-port 6T SRAM macro, 16 words of 16 bits, in IHP SG13G2 with sg13_lv devices
only. It serves as the operand scratchpad of a vector unit and runs at 250 MHz. The selected wordline is driven to a
second rail, VDDA, above the core supply, so the accessed cells draw more read current and the bitline split needed
by the sense amplifiers arrives earlier.

```
            A[3:0] CEN WEN D[15:0]       CLK
                 |                        |
          +------v------+          +------v------+     +--------------+
          | input       |<--CLKI---| nutsa_ctrl  |<----| dummy        |
          | latches x22 |          |             |---->| wordline and |
          +--+-------+--+          +--+--+--+--+-+     | delay chains |
             |       |     WLEN       |  |  |  |       +--------------+
      A,AB   |       | D      +-------+  |  |  | SAE, DCLK
   +---------v---+   |        |    PCHB, WE |  |
   | predecoders |   |   +----v----------------v-----------------------+
   | 2 x NOR 2:4 |   |   | 16 columns: 16 bitcells, precharge,         |
   +------+------+   +-->| write driver, strong-arm sense amplifier    |
          |              +-----^---------------------------+-----------+
   +------v------+  WL[15:0]   |                           | SO, SOB
   | 16 wordline +-------------+                    +------v------+
   | drivers     | to VDDA                          | 16 output   |---> Q[15:0]
   +-------------+                                  | latches     |
        VDDA                                        +-------------+
```

While CLK is low the bitlines precharge. At the rising edge the input latches close, the precharge turns off, and
the addressed wordline rises to VDDA together with a dummy wordline that is loaded like a real row. On a read the
dummy wordline fires the sense amplifiers and opens the output latches, and the wordline is cut just after the
sense amplifiers fire, so each bitline swings only a few hundred millivolts. A write keeps a longer window, which
also ends well before CLK falls. A cycle with CEN high does nothing and Q holds.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, precharge while low, access while high |
| A[3:0] | input | word address, captured at the rising edge |
| CEN | input | chip enable, active low, captured at the rising edge |
| WEN | input | write enable, active low, captured at the rising edge |
| D[15:0] | input | write data, captured at the rising edge |
| Q[15:0] | output | read data, changes only after sense enable of a read |
| VDD | supply | core, 1.14 V to 1.26 V |
| VDDA | supply | wordline, 1.30 V to 1.40 V, at least 0.12 V above VDD |
| VSS | supply | ground |

A, CEN, WEN and D are captured by latches that close shortly after CLK rises. They must be stable from the setup
time before CLK rises to the hold time after it, both at the pins: 0.10 ns and 0.15 ns at every corner. The setup
and hold rows hold the circuit to these figures, measured on A, CEN and WEN by the setup bench. D, which feeds only
the write drivers through the same latch, is not measured there; the read bench changes A and D one setup time before
the edge of one write, and A, CEN, WEN and D one setup time before the edge of one read. Every bench changes its
inputs one hold time after each edge. The read bench measures what it applied at the pins: in the CI run of
commit 429d211 the setup was 0.100 ns at typical and 0.106 ns at slow and 85 C, the hold 0.149 ns and 0.146 ns. The bench's 12 ps allowance for the
later CLK buffer is a typical figure, and the gap between the buffers' delays grows at the slow corner.

## Results

The figures below are from the CI run (`.ci/run`, which calls `signoff run` on signoff/nutsa.toml and
signoff/column.toml) of 2026-12-25, in a fresh clone of commit 429d211 with an empty HOME, whose circuits and benches
are those of this release. It took 40 minutes on 8 cores. The column is the drawn one, extracted with its capacitance and simulated in all 16 column positions of the
macro; the rest of the macro is the schematic. The column's own run ended in SIGNOFF PASS (DRC, LVS, extraction, its
bench and its planted fault), and the macro's in SIGNOFF OPEN: every binding row with a bench was met, both planted
circuit faults were caught, and the rows of the model, the BIST and its flow have no bench yet and stand in
signoff/pending.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| read access time, CLK to Q | at most 3.0 ns | 2.10 ns | slow, 85 C | extracted column |
| checkerboard and inverse at 250 MHz, errors | 0 | 0 | every corner | extracted column |
| sense offset sigma | at most 8 mV | 5.63 mV | typical, 40 samples | extracted column |
| bitline split at SAE | at least 50 mV | 233 mV | sf, 85 C | extracted column |
| read noise margin, mean minus 3 sigma | at least 20 mV | 182.5 mV | fast, 85 C, 40 samples | schematic |
| standby current, both rails | at most 5 uA | 4.28 uA | fast, 85 C | extracted column |
| mean energy of a read and a write | at most 3.0 pJ | 2.92 pJ | typical, 27 C | extracted column |
| sense offset sigma at fast (own row) | at most 8 mV | 6.75 mV | fast, 40 samples | extracted column |
| standby at the largest boost (own row) | at most 5 uA | 4.17 uA | fast, 85 C, 1.14/1.40 V | extracted column |
| read noise margin at the largest boost (own row) | at least 20 mV | 123.7 mV | fs, 85 C, 1.14/1.40 V, 40 samples | schematic |
| read errors at the largest boost (own row) | 0 | 0 | fast and fs, 85 C, 1.14/1.40 V | extracted column |
| read errors at the smallest boost (own row) | 0 | 0 | sf, -40 C, 1.26/1.38 V | extracted column |
| write margin, mean minus 3 sigma (own row) | above 0 mV | 479 mV | sf, -40 C, 1.26/1.38 V, 40 samples | schematic |
| two 3-sigma weak cells written both ways, errors (own row) | 0 | 0 | sf, -40 C, 1.26/1.38 V | extracted column |
| setup time of A, CEN and WEN (own row) | at most 0.10 ns | 0.033 ns | slow, -40 C | schematic |
| hold time of A, CEN and WEN (own row) | at most 0.15 ns | 0.099 ns | slow, -40 C | schematic |
| column write and read, errors (column's own row) | 0 | 0 | typical, slow and fast | extracted column |
| model, BIST and flow rows | | not measured | | pending |
| access time, stretch | at most 2.0 ns | 2.10 ns, missed | slow, 85 C | extracted column |
| pattern at 500 MHz, stretch | 0 | 0, met | typical | extracted column |

The BIST's two rows have had a bench since that run, in Icarus around the real-number model, and their figures are
in doc/bist.md.

The noise margin, write margin, setup and hold benches hold no column, so they are schematic figures. The setup and
hold rows take each corner at its own temperature in the sign-off configuration: slow and fs at -40 C, fast and sf
at 85 C, typical at 27 C.

The standby figure is pessimistic. The macro's decks start from their .ic states (uic), and the sense amplifiers'
inner nodes, which have no reset, charge up through leakage for several nanoseconds, inside the bench's first
window (4 to 6 ns). The second window (10 to 12 ns) gave 2.48 uA, and an operating point of one amplifier at the
fast corner puts those nodes 0.07 V below VDD. Setting them by .ic as well is an open item in signoff/pending.

The energy row is met by 0.08 pJ. A read costs 3.61 pJ and a write 2.22 pJ at typical. The wordline now falls
0.01 to 0.04 ns after SAE and each bitline's swing at the cut stays within about 0.1 V of the split, but the sense
pair's kickback still pulls both bitlines of every column down by about half a volt, so the restore after a read
stays the largest part of its energy (doc/error_budget.md).

The access stretch row misses by 0.10 ns at the slow corner and 85 C, where the output latch and its Q driver take
0.48 ns after the decision. At 500 MHz every word is written and read back without error at typical.

The column is 4.30 by 65.15 um, 280.14 um2 (column.area_um2 of the same CI run, extracted). Sixteen columns are
68.8 by 65.15 um, 4,480 um2. The periphery (17 wordline drivers with the dummy, two predecoders, the timing block,
22 input latches and 16 output latches, 792 devices) is not drawn yet. At the density of the kit's sg13g2_inv_1,
2.7 um2 a device, it would take about 2,150 um2 before routing, so the macro is estimated at about 6,600 um2.

## Building and testing

`make` netlists the leaf schematics, draws the column and runs the read bench at typical. `make test` runs the pytest
cases of the measurement code and of the model's rules, and then `signoff run` on each configuration in signoff/;
`.ci/run` installs what the tests import, prints the open items of signoff/pending and calls `make test`. These
targets run one bench or record outside CI:

| Target | Runs |
|---|---|
| `make kickback` | the sense pair's kickback bench at typical |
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
