# Nutsa

Nutsa is a 256-bit synchronous single-port 6T SRAM macro, 16 words of 16 bits, in IHP SG13G2 with sg13_lv devices
only. It serves as the operand scratchpad of a vector unit and runs at 250 MHz. The selected wordline is driven to a
second rail, VDDA, above the core supply, so the accessed cells draw more read current and the bitline split needed
by the sense amplifiers arrives earlier.

```
            A[3:0] CEN WEN D[15:0]       CLK
                 |                        |
          +------v------+          +------v------+     +--------------+
          | input       |<--CLKI---| nutsa_ctrl  |<----| replica row  |
          | latches x22 |          |             |---->| and write    |
          +--+-------+--+          +--+--+--+--+-+     | cut chain    |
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
on a read the addressed wordline rises to VDDA together with a replica row, a row driver of the same cell into a
real row's load. The replica row fires the sense amplifiers and opens the output latches when it stands near VDDA,
and its driver launches the cut of the selected row, which falls 60 to 130 ps after the sense amplifiers fire. A
write's row rises once the precharge is off, after its write drivers, and is cut five long-channel stages later, at
least 0.3 ns before CLK falls. The precharge starts again only after the sense amplifiers have reset. A cycle with
CEN high does nothing and Q holds. A user without a second rail ties VDDA to VDD; the macro then reads and writes
at every corner, a little slower.

The macro comes with a real-number model in SystemVerilog (rtl/nutsa_model.sv), whose delays, cell current, bitline
capacitance and sense offset are measured at each corner by block benches of the macro's own cells and which is held
to a transistor read of the whole macro, and with a BIST (rtl/nutsa_bist.sv) that runs March C- and a checkerboard
pair through the macro's pins and goes through the kit's OpenROAD flow. doc/datasheet.md is the reference for users
of the macro.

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
| VDDA | supply | wordline, 1.30 V to 1.40 V, at least 0.12 V above VDD, or tied to VDD with the boost off |
| VSS | supply | ground |

A, CEN, WEN and D are captured by latches that close shortly after CLK rises. They must be stable from the setup
time before CLK rises to the hold time after it, both at the pins: 0.10 ns and 0.15 ns at every corner. The setup
and hold rows hold the circuit to these figures, measured on A, CEN and WEN by the setup bench. D, which feeds only
the write drivers through the same latch, is not measured there; the read bench changes A and D one setup time before
the edge of one write, and A, CEN, WEN and D one setup time before the edge of one read. Every bench changes its
inputs one hold time after each edge. The read bench measures what it applied at the pins: in the CI run of
commit d6158cc the setup was 0.100 ns at typical and 0.106 ns at slow and 85 C, the hold 0.149 ns and 0.146 ns. The bench's 12 ps allowance for the
later CLK buffer is a typical figure, and the gap between the buffers' delays grows at the slow corner.

## Results

The figures below are from the CI run (`.ci/run`, which calls `signoff run` on signoff/nutsa.toml and
signoff/column.toml) of 2026-12-25 in a fresh clone of commit d6158cc with an empty HOME. The column is the drawn
one, extracted with its capacitance and simulated in all 16 column positions of the macro; the rest of the macro is
the schematic. Both configurations ended in SIGNOFF PASS, in 50 minutes on 8 cores. doc/datasheet.md gives the
pins, timing, power, area and the model's parameters from the same run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| read access time, CLK to Q | at most 3.0 ns | 2.09 ns | slow, 85 C | extracted |
| checkerboard and inverse at 250 MHz, errors | 0 | 0 | every corner | extracted |
| sense offset sigma | at most 8 mV | 5.91 mV | typical, 40 samples | extracted |
| bitline split at SAE | at least 50 mV | 233 mV | sf, 85 C | extracted |
| read noise margin, mean minus 3 sigma | at least 20 mV | 182.5 mV | fast, 85 C, 40 samples | schematic |
| standby current, both rails | at most 5 uA | 1.36 uA | fast, 85 C | extracted |
| mean energy of a read and a write | at most 3.0 pJ | 2.92 pJ | typical, 27 C | extracted |
| model access time against the transistors | within 10 % | 0.80 % | sf | model against extracted |
| BIST bench failures | 0 | 0 | Icarus, model at typical | model |
| BIST outputs unknown after reset | 0 | 0 | Icarus | model |
| BIST flow violations | 0 | 0 | slow and fast Liberty | flow |
| BIST worst setup slack, 5 % derate | at least 0 ns | 0.091 ns | slow Liberty | flow |
| BIST worst hold slack, 5 % derate | at least 0 ns | 0.124 ns | slow Liberty | flow |
| sense offset sigma at fast (own row) | at most 8 mV | 6.91 mV | fast, 40 samples | extracted |
| standby at the largest boost (own row) | at most 5 uA | 1.26 uA | fast, 85 C, 1.14/1.40 V | extracted |
| read noise margin at the largest boost (own row) | at least 20 mV | 123.7 mV | fs, 85 C, 1.14/1.40 V, 40 samples | schematic |
| read errors at the largest boost (own row) | 0 | 0 | fast and fs, 85 C, 1.14/1.40 V | extracted |
| read errors at the smallest boost (own row) | 0 | 0 | sf, -40 C, 1.26/1.38 V | extracted |
| write margin, mean minus 3 sigma (own row) | above 0 mV | 479 mV | sf, -40 C, 1.26/1.38 V, 40 samples | schematic |
| two 3-sigma weak cells written both ways, errors (own row) | 0 | 0 | sf, -40 C, 1.26/1.38 V | extracted |
| setup time of A, CEN and WEN (own row) | at most 0.10 ns | 0.033 ns | slow, -40 C | schematic |
| hold time of A, CEN and WEN (own row) | at most 0.15 ns | 0.099 ns | slow, -40 C | schematic |
| model access time at both temperature ends (own row) | within 10 % | 1.23 % | slow, 85 C | model against extracted |
| column write and read, errors (column's own row) | 0 | 0 | typical, slow and fast | extracted |
| access time, stretch | at most 2.0 ns | 2.09 ns, missed | slow, 85 C | extracted |
| pattern at 500 MHz, stretch | 0 | 0, met | typical | extracted |

The four planted faults were each caught: SAE from the uncut window start (sae_early_tap) fails the split row, the
wordline driver's output PMOS gated from the VDD domain (wldrv_vdd_gate) the standby row at the largest boost, the
sense pair's crossover wired straight (sense_pair_straight, column.toml) LVS, and the BIST's address counter ending
at word 14 (bist_counter_14) the BIST bench row.

The noise margin, write margin, setup and hold benches hold no column, so they are schematic figures. The setup and
hold rows take each corner at its own temperature: slow and fs at -40 C, fast and sf at 85 C, typical at 27 C.

The energy row is met by 0.08 pJ. A read costs 3.61 pJ and a write 2.22 pJ at typical. The sense pair's kickback
pulls both bitlines of every column down by about half a volt once SAE fires, so the restore after a read is the
largest part of its energy (doc/error_budget.md).

The access stretch row misses by 0.09 ns at the slow corner and 85 C, on the first read after three cycles without
one, where the output latch and its Q driver take 0.48 ns after the decision to pull Q down. At 500 MHz every word
is written and read back without error at typical.

The column is 4.30 by 65.15 um, 280.14 um2 (column.area_um2 of the same CI run, extracted). Sixteen columns are
68.8 by 65.15 um, 4,480 um2. The periphery (17 wordline drivers with the dummy, two predecoders, the timing block,
22 input latches and 16 output latches, 792 devices) is not drawn. At the density of the kit's sg13g2_inv_1,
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
