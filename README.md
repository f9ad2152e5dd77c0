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
inputs one hold time after each edge. The read bench measures what it applied at the pins: in the CI run of 2026-12-25 the setup was 0.100 ns
at typical and 0.106 ns at slow and 85 C, the hold 0.149 ns and 0.146 ns. The bench's 12 ps allowance for the
later CLK buffer is a typical figure, and the gap between the buffers' delays grows at the slow corner.

## Results

The figures below are from the CI run of `signoff run signoff/nutsa.toml` on 2026-12-25, in a fresh clone of
commit 2254b96, whose circuits and benches are those of this release. Every figure comes from the schematic, with
estimated bitline and wordline wire loads, because the column is not drawn yet. The run's verdict was SIGNOFF OPEN:
every binding row with a bench was met, and the rows of the model, the BIST and its flow have no bench yet and stand
in signoff/pending.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| read access time, CLK to Q | at most 3.0 ns | 2.19 ns | slow, 85 C | schematic |
| checkerboard and inverse at 250 MHz, errors | 0 | 0 | every corner | schematic |
| sense offset sigma | at most 8 mV | 6.24 mV | typical, 40 samples | schematic |
| bitline split at SAE | at least 50 mV | 494 mV | slow, -40 C | schematic |
| read noise margin, mean minus 3 sigma | at least 20 mV | 182 mV | fast, 85 C, 40 samples | schematic |
| standby current, both rails | at most 5 uA | 1.40 uA | fast, 85 C | schematic |
| mean energy of a read and a write | at most 3.0 pJ | 2.86 pJ | typical, 27 C | schematic |
| write margin, mean minus 3 sigma (own row) | above 0 mV | 479 mV | sf, -40 C, 1.26/1.38 V, 40 samples | schematic |
| two 3-sigma weak cells written both ways, errors (own row) | 0 | 0 | sf, -40 C, 1.26/1.38 V | schematic |
| setup time of A, CEN and WEN (own row) | at most 0.10 ns | 0.033 ns | slow, -40 C | schematic |
| hold time of A, CEN and WEN (own row) | at most 0.15 ns | 0.099 ns | slow, -40 C | schematic |
| model, BIST and flow rows | | not measured | | pending |
| access time, stretch | at most 2.0 ns | 2.19 ns, missed | slow, 85 C | schematic |
| pattern at 500 MHz, stretch | 0 | 256 errors, missed | typical | schematic |

The setup and hold rows take each corner at its own temperature in the sign-off configuration: slow and fs at
-40 C, fast and sf at 85 C, typical at 27 C. A run of the setup bench alone at the slow corner and 85 C
(`signoff sim ... setup --corner slow --at temp=85`, 2026-12-24, schematic) gave 0.037 ns setup and 0.104 ns hold,
still inside the published figures.

The energy row is met by 0.14 pJ only. It was 2.80 pJ in the CI run of 2026-12-24, before the read bench's
input sequence was changed to apply the setup time in cycles 1 and 3 and to toggle A0, A3 and D in the deselected
cycle; which of these changes adds the 0.06 pJ has not been separated.

At 500 MHz every read fails, because SAE comes about 1.0 ns after the CLK edge at typical, after the high phase
has ended.

## Building and testing

`make` netlists the leaf schematics and runs the read bench at typical, and `make kickback` runs the kickback bench
at typical. `make test` runs the measurement code's pytest cases and then `signoff run` on each configuration in
signoff/. `make crossings`, which CI does not run, runs each block's shortest bench at the crossings of the supply,
temperature and corner ranges and writes build/crossings/summary.md. The last run is kept in doc/crossings.md.
`.ci/run` installs what the tests import, prints the open items of signoff/pending and calls `make test`.

The project needs these tools on the machine: ngspice, xschem, Python 3 with numpy, and `signoff`, the sign-off
command that judges every row of the specification over its corners and mismatch samples. The last line of a
signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an item
of signoff/pending.

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, typed out by xschem/leaves.py from its device tables |
| spice/ | the column, the row decoder, the wordline stub and the macro, hand-written SPICE above the leaves |
| layout/ | the column drawn in Magic Tcl from the kit's device generators; `make layout` writes build/layout/ |
| benches/ | ngspice decks, and benches/ic.py with the initial states it types out into benches/ic/ |
| nutsa/ | measurement in Python and numpy, the post scripts and the pattern bench |
| tests/ | pytest cases of the measurement code with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| crossings/ | the configuration with the mixed process and cap corners, and the script of `make crossings` |
| doc/ | error budget, design review, notes on design failures, and the drawn column (column.md) |
