# Nutsa datasheet

Nutsa is a synchronous single-port SRAM macro of 16 words by 16 bits (256 bits) in IHP SG13G2, built from 6T
bitcells and sg13_lv devices only. It reads and writes one word every cycle at 250 MHz. The selected wordline is
driven to a second supply, VDDA, above the core supply VDD, which raises the accessed cells' read current so that
the bitline split needed by the sense amplifiers arrives sooner. Inputs are captured at the rising edge of CLK, and
Q changes only when a read's sense amplifiers decide. A cycle with CEN high does nothing.

Every figure below names its source: the transistors with the drawn and extracted column in all 16 column
positions and the rest of the macro as schematic (extracted), the schematic alone (schematic), or the real-number
model (model). Unless a line says otherwise, the figures come from the CI run described under Sign-off.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock; the bitlines precharge while it is low, and the array is accessed while it is high |
| A[3:0] | input | word address, captured at the rising edge |
| CEN | input | chip enable, active low, captured at the rising edge |
| WEN | input | write enable, active low (high reads), captured at the rising edge |
| D[15:0] | input | write data, captured at the rising edge |
| Q[15:0] | output | read data, moves only at a read's sense decision and holds otherwise |
| VDD | supply | core supply, 1.14 to 1.26 V |
| VDDA | supply | wordline supply, 1.30 to 1.40 V, and at least 0.12 V above VDD |
| VSS | supply | ground |

## Operation

| CEN | WEN | Cycle | Q |
|---|---|---|---|
| 1 | x | deselected: no wordline, sense amplifier or write driver fires, the bitlines stay precharged | holds |
| 0 | 0 | write D into word A | holds |
| 0 | 1 | read word A | word A, from the sense decision on |

Q is unknown after power-up until the first read. CEN must be known at every rising edge of CLK, also during the
system's reset (the BIST holds it high from its first reset edge). A rule broken at an edge (setup, hold, a clock
phase too short) can corrupt the addressed word, or every word when A itself breaks it, and leaves Q unknown, as the
model shows.

![Timing diagram](timing.png)

The diagram is the read bench at typical (extracted): writes of words 0 and 15, a deselected cycle in which A and D
toggle, and two reads of each word. The inputs change one hold time after each edge and, into the first write and
the first read, one setup time before it. The read's wordline is a short pulse, cut 0.01 to 0.04 ns after SAE
rises, while the write keeps a longer window.

## Timing

Times are at the pins, from CLK rising through half VDD, with each Q loaded by one sg13g2_inv_1.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| clock period | 4.0 | | ns | the specification's 250 MHz; 2.0 ns passed the pattern at typical |
| CLK high | 2.0 | | ns | at least CLK to the read cut, and to the write's cell flip (model parameters below) |
| CLK low | 2.0 | | ns | at least the bitline restore time (model parameter t_restore) |
| setup of A, CEN, WEN, D | 0.10 | | ns | published; measured worst in the table below |
| hold of A, CEN, WEN, D | 0.15 | | ns | published; measured worst in the table below |
| CLK to Q valid (access) | 1.05 | 3.0 | ns | limit of the specification; measured 1.07 to 2.10 ns |

| Corner | Process | VDD/VDDA (V) | Temperature | Setup (ns) | Hold (ns) | Access (ns) | Source |
|---|---|---|---|---|---|---|---|
| typical | tt | 1.20/1.35 | -40, 27, 85 C | 0.014 | 0.072 | 1.43 to 1.54 | setup, hold: schematic; access: extracted |
| slow | ss | 1.14/1.30 | -40, 85 C | 0.033 | 0.099 | 1.97 to 2.10 | |
| fast | ff | 1.26/1.40 | -40, 85 C | -0.001 | 0.058 | 1.07 to 1.18 | |
| sf | sf | 1.14/1.30 | -40, 85 C | 0.010 | 0.088 | 1.61 to 1.69 | |
| fs | fs | 1.26/1.40 | -40, 85 C | 0.015 | 0.056 | 1.30 to 1.43 | |

Setup and hold are the worst pin and direction of A, CEN and WEN, at each corner's own temperature. D reaches only
the write drivers through the same latch and is not swept on its own.

## Specification

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| read access time, CLK to Q | at most 3.0 ns | 2.10 ns | slow, 85 C | extracted |
| checkerboard and inverse at 250 MHz, errors | 0 | 0 | every corner | extracted |
| sense offset sigma, 40 samples | at most 8 mV | 5.63 mV | typical | extracted |
| bitline split at SAE | at least 50 mV | 233 mV | sf, 85 C | extracted |
| read noise margin, mean minus 3 sigma, 40 samples | at least 20 mV | 182.5 mV | fast, 85 C | schematic |
| standby current, both rails | at most 5 uA | 4.28 uA | fast, 85 C | extracted |
| mean energy of a read and a write | at most 3.0 pJ | 2.92 pJ | typical, 27 C | extracted |
| model access time against the transistors | within 10 % | 0.73 % | sf | model against extracted |
| BIST bench failures | 0 | 0 | Icarus, typical parameters | model |
| BIST outputs unknown after reset | 0 | 0 | Icarus | model |
| BIST flow violations | 0 | 0 | slow and fast Liberty | flow |
| BIST setup slack, 5 % derate | at least 0 ns | 0.091 ns | slow Liberty | flow |
| BIST hold slack, 5 % derate | at least 0 ns | 0.124 ns | slow Liberty | flow |
| access time, stretch | at most 2.0 ns | 2.10 ns, missed | slow, 85 C | extracted |
| pattern at 500 MHz, stretch | 0 | 0, met | typical | extracted |

Rows that the project adds to the specification's:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| sense offset sigma at fast | at most 8 mV | 6.75 mV | fast, 85 C | extracted |
| standby at the largest boost | at most 5 uA | 4.17 uA | fast, 85 C, 1.14/1.40 V | extracted |
| read noise margin at the largest boost | at least 20 mV | 123.7 mV | fs, 85 C, 1.14/1.40 V | schematic |
| read errors at the largest boost | 0 | 0 | fast and fs, 85 C, 1.14/1.40 V | extracted |
| read errors at the smallest boost | 0 | 0 | sf, -40 C, 1.26/1.38 V | extracted |
| write margin, mean minus 3 sigma | above 0 mV | 479 mV | sf, -40 C, 1.26/1.38 V | schematic |
| two 3-sigma weak cells written both ways | 0 errors | 0 | sf, -40 C, 1.26/1.38 V | extracted |
| setup time of A, CEN and WEN | at most 0.10 ns | 0.033 ns | slow, -40 C | schematic |
| hold time of A, CEN and WEN | at most 0.15 ns | 0.099 ns | slow, -40 C | schematic |
| model access time at both temperature ends | within 10 % | 0.97 % | slow, 85 C | model against extracted |
| column write and read (column alone) | 0 errors | 0 | typical, slow, fast | extracted |

## Power

| Figure | Value | Where | Source |
|---|---|---|---|
| energy of a read | 3.61 pJ | typical, 27 C | extracted |
| energy of a write | 2.22 pJ | typical, 27 C | extracted |
| power at 250 MHz, reads and writes alternating | 0.73 mW | typical, 27 C | extracted |
| power at 250 MHz, reads only | 0.90 mW | typical, 27 C | extracted |
| standby current, CEN high, clock stopped, both rails | 4.28 uA | fast, 85 C | extracted |

Most of a read's energy goes into restoring the bitlines after the sense pair's kickback, which pulls both
bitlines of every column down by half a volt once SAE fires (doc/error_budget.md).

## Area

The column (16 bitcells, precharge, write driver and sense amplifier) is drawn: 4.30 by 65.15 um, 280.14 um2
(extracted run of CI). Sixteen columns take 68.8 by 65.15 um, 4,480 um2. The periphery (17 wordline drivers, two
predecoders, the timing block, 22 input latches and 16 output latches, 792 devices) is not drawn, and at the density
of the kit's sg13g2_inv_1 it would take about 2,150 um2 before routing, so the macro is estimated at 6,600 um2.

## Model

rtl/nutsa_model.sv is a real-number model of the macro for Icarus Verilog 13 with the macro's pins. It writes and
reads a 16 by 16 array, and a read's Q bit moves at

    t = max(t_clk_sae + t_decide(v) + tau ln(split_ref / s_net), t_clk_dclk) + t_latch(v)

after CLK, where v is the bit read, the split at SAE is s = (i_cell / c_bl)(t_clk_sae - t_clk_wl - wl_start), and
s_net is s less the column's offset, signed by the bit. A column whose s_net is not positive reads unknown. Each
column's offset is drawn once from the offset mean and sigma with a fixed seed. Q goes unknown, and the addressed
word (or every word) is corrupted, when an input moves inside setup or hold, when CLK falls before a read's
decision or its wordline's cut or before a written cell flips, or rises again before the bitlines are restored.

The parameters are plusargs. The model bench (`model`, nutsa/model.py) measures them at the corner in hand with
block benches of the macro's own cells, simulated through signoff's corner: the control bench (clock buffer,
control, delay chains and dummy wordline, input latches, row decoder, with 16 columns' periphery, one cell of each
on the selected row and the extracted column's wire capacitance as loads), the bitline bench (one extracted column:
a test current for c_bl, a write for t_write, the restore), the sense bench (two extracted columns reading a zero
and a one through a wordline driver, with a copy of the macro's SAE stage into 16 columns' load), and the offset
bench (nominal, and eight fixed-seed mismatch runs). It then holds the model's access time to a short transistor
read of the whole macro at the same corner.

| Parameter | typical | slow | fast | sf | fs | Unit |
|---|---|---|---|---|---|---|
| t_clk_wl | 0.794 | 1.085 | 0.613 | 0.888 | 0.707 | ns |
| t_clk_sae | 0.961 | 1.311 | 0.745 | 1.070 | 0.860 | ns |
| wl_start | 0.031 | 0.050 | 0.018 | 0.037 | 0.024 | ns |
| i_cell | 56.8 | 41.0 | 62.4 | 43.2 | 68.3 | uA |
| c_bl | 27.1 | 26.8 | 27.5 | 27.5 | 26.8 | fF |
| t_decide (reading 0 / 1) | 0.176 / 0.174 | 0.211 / 0.208 | 0.156 / 0.155 | 0.225 / 0.222 | 0.139 / 0.138 | ns |
| t_latch (Q falling / rising) | 0.311 / 0.219 | 0.421 / 0.301 | 0.250 / 0.180 | 0.360 / 0.261 | 0.271 / 0.188 | ns |
| model access | 1.448 | 1.943 | 1.152 | 1.655 | 1.270 | ns |
| transistor access | 1.440 | 1.930 | 1.146 | 1.643 | 1.264 | ns |
| model error | 0.53 | 0.66 | 0.46 | 0.73 | 0.46 | % |
| model split at SAE | 287 | 268 | 258 | 229 | 327 | mV |
| transistor split at SAE | 296 | 293 | 260 | 244 | 338 | mV |

The regeneration constant tau measured zero within a picosecond between the full split and a quarter of it: the
decision is set by SAE's edge at these splits. Long records on the model (`make records`) are in doc/records.md.

The model follows the circuit's faults through its parameters. With the planted fault sae_early_tap (SAE taken from
the uncut window start) applied to a copy, the model bench at typical (`signoff sim signoff/nutsa.toml model --corner
typical`, 2026-12-25, extracted column) measured CLK to SAE at 0.781 ns against 0.961 ns, before the wordline's
midpoint at 0.792 ns, and the model read no word, with no split at SAE. The transistors still read the word with
0.6 mV at SAE, because their wordline stays on while the amplifier decides, and the split row catches the fault.

## BIST

rtl/nutsa_bist.sv runs March C- and the checkerboard pair over the macro's pins and reports pass, fail and the
first failing address (doc/bist.md). It goes through the kit's OpenROAD flow at 250 MHz: 275 cells, 3,912 um2 of
cells, no routing, antenna, slew, capacitance or fanout violation, and setup and hold slack of 0.091 and 0.124 ns at
the slow library corner with a 5 % derate.

## Plots

![Access time](access.png)

![Bitline split at the worst corner](split.png)

![Read butterflies](butterfly.png)

The plots are written by doc/plots.py from the waveforms and figures of a sign-off run.

## Sign-off

The figures come from the CI run of 2026-12-25 (`.ci/run`, which calls `signoff run` on signoff/nutsa.toml and
signoff/column.toml) in a fresh clone with an empty HOME.
