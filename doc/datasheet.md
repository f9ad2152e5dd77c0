# Nutsa datasheet

Nutsa is a synchronous single-port SRAM macro of 16 words by 16 bits (256 bits) in IHP SG13G2, built from 6T
bitcells and sg13_lv devices only. It reads and writes one word every cycle at 250 MHz. The selected wordline is
driven to a second supply, VDDA, above the core supply VDD, which raises the accessed cells' read current so that
the bitline split needed by the sense amplifiers arrives sooner. Inputs are captured at the rising edge of CLK, and
Q changes only when a read's sense amplifiers decide. A write stores only the bits whose BWEN is low. A cycle with
CEN high does nothing.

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
| BWEN[15:0] | input | bit-write enable, active low, captured at the rising edge with D; tie low to write whole words |
| Q[15:0] | output | read data, moves only at a read's sense decision and holds otherwise |
| VDD | supply | core supply, 1.14 to 1.26 V |
| VDDA | supply | wordline supply, 1.30 to 1.40 V, and at least 0.12 V above VDD |
| VSS | supply | ground |

## Operation

| CEN | WEN | BWEN[i] | Cycle | Q |
|---|---|---|---|---|
| 1 | x | x | deselected: no wordline, sense amplifier or write driver fires, the bitlines stay precharged | holds |
| 0 | 0 | 0 | write D[i] into bit i of word A | holds |
| 0 | 0 | 1 | bit i of word A keeps its value: neither of its bitlines is pulled | holds |
| 0 | 1 | x | read word A | word A, from the sense decision on |

The mask acts in the data path. Each bit's BWEN latch and D latch drive a gate that holds both of the write
driver's data inputs low on a masked bit, so the shared write enable reaches every column and the masked column's
bitlines stay precharged. The data and mask latches are clocked only on enabled writes; D and BWEN may move during
reads and deselected cycles at no cost to the clock.

Q is unknown after power-up until the first read. CEN must be known at every rising edge of CLK, also during the
system's reset (the BIST holds it high from its first reset edge). A rule broken at an edge (setup, hold, a clock
phase too short) can corrupt the addressed word, or every word when A itself breaks it, and leaves Q unknown, as the
model shows.

![Timing diagram](timing.png)

The diagram is the read bench at typical (extracted): writes of words 0 and 15, a deselected cycle in which A and D
toggle, and two reads of each word. The inputs change one hold time after each edge and, into the first write and
the first read, one setup time before it. A read's wordline stands at VDDA when SAE rises and falls back through
half VDDA 0.12 to 0.20 ns later, while a write keeps a longer window that ends 0.55 ns or more before CLK falls at
250 MHz.

## Timing

Times are at the pins, from CLK rising through half VDD, with each Q loaded by one sg13g2_inv_1.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| clock period | 4.0 | | ns | 250 MHz; the 2.0 ns checkerboard pattern passes at typical, slow and fast, see below |
| CLK high | 2.0 | | ns | a write's row falls 0.55 ns or more before CLK falls at 250 MHz at every corner |
| CLK low | 2.0 | | ns | the sense amplifiers reset as CLK falls, then the bitlines restore |
| setup of A, CEN, WEN, D | 0.10 | | ns | published; measured worst per corner below |
| hold of A, CEN, WEN, D | 0.15 | | ns | published; measured worst per corner below |
| CLK to Q valid (access) | 0.7 | 3.0 | ns | specification's limit; measured 0.767 to 1.526 ns |

| Corner | Process | VDD/VDDA (V) | Temperature | Setup (ns) | Hold (ns) | Access (ns) | Source |
|---|---|---|---|---|---|---|---|
| typical | tt | 1.20/1.35 | -40, 27, 85 C | 0.036 | 0.045 | 1.023 to 1.112 | setup, hold: schematic; access: extracted |
| slow | ss | 1.14/1.30 | -40, 85 C | 0.064 | 0.063 | 1.435 to 1.526 | |
| fast | ff | 1.26/1.40 | -40, 85 C | 0.021 | 0.036 | 0.767 to 0.855 | |
| sf | sf | 1.14/1.30 | -40, 85 C | 0.047 | 0.056 | 1.150 to 1.218 | |
| fs | fs | 1.26/1.40 | -40, 85 C | 0.027 | 0.039 | 0.925 to 1.033 | |
| boost off, slow | ss | 1.14/1.14 | 85 C | | | 1.571 | extracted |

Setup and hold are the worst pin and direction of A, CEN and WEN, at each corner's own temperature. D reaches only
the write drivers through the same latch and is not swept on its own. The setup is set by CEN falling at every corner
but fast, where WEN rising, a read that follows a write, needs 0.021 ns. The checkerboard and its inverse at 2.0 ns
(500 MHz) pass at typical in the CI run and at slow (-40 C) and fast (85 C) in runs outside CI
(doc/error_budget.md); the datasheet's clock is still 250 MHz.

## Specification

Every row of signoff/nutsa.toml, the specification's and the project's own, from the CI run named under Sign-off.
The periphery is the schematic, every column the extracted one; the noise and write margins are of two half-cells
(schematic), and the model and BIST rows of the model.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Read access time, CLK rise to Q valid, extracted column | at most 3 ns | 1.526 ns | slow temp=85 | met |
| Checkerboard then inverse, all 16 words written and read at 250 MHz | at most 0 | 0 | typical | met |
| Checkerboard then inverse at 250 MHz, typical corner | at most 0 | 0 | typical | met |
| Sense amplifier input offset sigma, untrimmed, extracted column | at most 8 mV | 6.5758 mV | typical, sigma of 40 samples | met |
| Bitline split at sense enable | at least 50 mV | 209.05 mV | sf temp=85 | met |
| Read static noise margin, wordline at VDDA, mean minus 3 sigma | at least 20 mV | 182.48 mV | fast temp=85, 3sigma of 40 samples | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA | at most 5 uA | 1.392 uA | fast | met |
| Mean energy of a read and a write, VDD plus VDDA | at most 3 pJ | 2.6938 pJ | typical | met |
| Model access time against the transistors | at most 10 % | 4.5858 % | slow | met |
| Self-checking BIST bench around the model, failures | at most 0 | 0 | typical | met |
| BIST outputs unknown after reset | at most 0 | 0 | typical | met |
| BIST routed, DRC and antenna violations | at most 0 | 0 | typical | met |
| BIST worst setup slack, slow and fast, 5% derate | at least 0 ns | 0.091079 ns | typical | met |
| BIST worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.12376 ns | typical | met |
| Read access time, extracted column, stretch | at most 2 ns | 1.526 ns | slow temp=85 | met (stretch) |
| Checkerboard then inverse at 500 MHz, typical corner, stretch | at most 0 | 0 | typical tclk=2e-09 | met (stretch) |
| Write margin of two half-cells, mean minus 3 sigma, smallest boost | at least 0 mV | 479.11 mV | sf temp=-40 vdd=1.26 vdda=1.38, 3sigma of 40 samples | met |
| Read static noise margin, mean minus 3 sigma, largest boost, fast and fs at both temperature ends | at least 20 mV | 123.7 mV | fs temp=85 vdd=1.14 vdda=1.4, 3sigma of 40 samples | met |
| Wrong Q bits, cells changed between two reads of a word, and misfires, largest boost | at most 0 | 0 | fast temp=85 vdd=1.14 vdda=1.4 | met |
| Wrong Q bits, cells changed between two reads of a word, and misfires, smallest boost | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.38 | met |
| Sense amplifier input offset sigma, untrimmed, fast corner | at most 8 mV | 7.4048 mV | fast, sigma of 40 samples | met |
| Sense amplifier input offset with no mismatch, extracted column, its output latch and routes as the load | at least -1, at most 1 mV | 0.058594 mV | typical | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA, largest boost | at most 5 uA | 1.2962 uA | fast temp=85 vdd=1.14 vdda=1.4 | met |
| Setup time of A, CEN and WEN to CLK rise, worst pin and direction, at the five corners' own temperatures | at most 0.1 ns | 0.063892 ns | slow | met |
| Hold time of A, CEN and WEN after CLK rise, worst pin and direction, at the five corners' own temperatures | at most 0.15 ns | 0.062622 ns | slow | met |
| Model access time against the transistors, slow corner at 85 C | at most 10 % | 0.23098 % | slow temp=85 | met |
| Model access time against the transistors, fast corner at -40 C | at most 10 % | 0.82772 % | fast temp=-40 | met |
| Two cells with all six devices 3 sigma toward a failed write, written both ways in the real wordline window | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.38 | met |
| Selected wordline when SAE rises, share of VDDA, lowest read | at least 95 % | 95.517 % | fs temp=85 | met |
| Bitline swing at the read cut less the split at SAE, largest read and column | at most 50 mV | 545.64 mV | fast temp=-40 | missed |
| A write's wordline below half VDDA before CLK falls, 250 MHz | at least 0.2 ns | 0.54539 ns | slow temp=85 | met |
| Mean energy of a read and a write, VDD plus VDDA, design budget | at most 2.7 pJ | 2.6938 pJ | typical | met |
| Bitline split at sense enable, typical corner | at least 50 mV | 227.61 mV | typical | met |
| Bitline split at SAE within the design's window | at least 100, at most 250 mV | 244.26 mV | fs temp=85 | met |
| Read access time with VDDA tied to VDD | at most 3 ns | 1.5708 ns | slow temp=85 vdd=1.14 vdda=1.14 | met |
| Wrong Q bits, changed cells, misfires and Q glitches with VDDA tied to VDD | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.26 | met |
| Two 3-sigma weak cells written both ways with VDDA tied to VDD | at most 0 | 0 | sf temp=-40 vdd=1.26 vdda=1.26 | met |
| Standby current, CEN high and clock stopped, VDD plus VDDA, design budget | at most 1.5 uA | 1.392 uA | fast | met |
| Read access time, design budget | at most 1.69 ns | 1.526 ns | slow temp=85 | met |

## Power

| Figure | Value | Where | Source |
|---|---|---|---|
| energy of a read (every Q bit moving) | 3.35 pJ | typical, 27 C | extracted |
| energy of a write | 2.04 pJ | typical, 27 C | extracted |
| power at 250 MHz, reads and writes alternating | 0.67 mW | typical, 27 C | extracted |
| power at 250 MHz, reads only | 0.84 mW | typical, 27 C | extracted |
| standby current, CEN high, clock stopped, both rails | 1.39 uA (1.8 uW) | fast, 85 C | extracted |

A read's VDDA energy is 0.34 pJ, the selected row and the replica row. Most of the rest is the sense amplifiers'
internal nodes and the bitlines' restore after the sense pair's kickback, which pulls both bitlines of every column
down by 0.54 to 0.71 V once SAE fires (doc/error_budget.md). CI run named under Sign-off.

## Area

The column (16 bitcells, precharge, write driver and sense amplifier) is drawn: 4.30 by 65.15 um, 280.14 um2
(column.area_um2 of the CI run, from the drawn layout). Sixteen columns take 68.8 by 65.15 um, 4,480 um2. The periphery (16 wordline drivers and the
replica row's, two predecoders, the timing block, 22 input latches and 16 output latches, 986 devices) is not drawn,
and at the density of the kit's sg13g2_inv_1 it would take about 2,660 um2 before routing, so the macro is
estimated at 7,100 um2.

## Model

rtl/nutsa_model.sv is a real-number model of the macro for Icarus Verilog 13 with the macro's pins. It writes and
reads a 16 by 16 array, and a read's Q bit moves at

    t = max(t_clk_sae + t_decide(v, g) + tau ln(split_ref / s_net), t_clk_dclk) + t_latch(v)

after CLK, where v is the bit read and the split at SAE is

    s = (i_cell / c_bl) (t_clk_sae - t_clk_wl - wl_start)

with s_net, s less the column's offset, signed by the bit. t_decide moves from its value in a read stream to its
value after a gap, with the gap g since the previous read's SAE. A column whose s_net is not positive reads unknown.
Each column's offset is drawn once from the offset mean and sigma with a fixed seed. A write stores D when its cell
flips, t_clk_wl + t_write after CLK. Q goes unknown, and the addressed word (or every word, when A is at fault) is
corrupted, when an input moves inside its setup or hold window, when CLK falls before a read's decision or its
wordline's cut or before a written cell flips, or when it rises again before the bitlines are restored: two
accesses in one clock phase.

The parameters are plusargs. The model bench (`model`, nutsa/model.py) measures them at the corner in hand with
block benches of the macro's own cells, simulated through signoff's corner: the control bench (clock buffer,
control, the write chain and replica row, input latches and row decoder, loaded by 16 columns' periphery, one cell of
each on the selected row and the extracted column's wire capacitance), the bitline bench (one extracted column: a
test current for c_bl, a write for t_write, the restore), the sense bench (two extracted columns reading a zero and
a one through a wordline driver, with a copy of the macro's SAE stage into 16 columns' load, in a stream and after a
12 ns gap), and the offset bench (nominal, and eight fixed-seed mismatch runs, each after a first decision as in a
read stream). It then holds the model's access time to a transistor read of the whole macro at the same corner:
word 0, two deselected cycles and word 15, every Q bit moving.

The table below is from the CI run named under Sign-off. The model's access lies within 0.23 to 0.88 % of the
transistors' at every corner and temperature end but slow at -40 C, where the model reads 1.404 ns against 1.472 ns,
4.59 %. Version 2 before this work gave 0.73 % or less. The model's steps at slow and -40 C sum to within 5 ps of the
read bench's column 0, and the model has no delay that differs from one column to the next; the rest of the
difference was not traced (doc/notes/model-sae-stage-copy.md).

| Parameter | typical | slow | fast | sf | fs | slow, 85 C | fast, -40 C | Unit |
|---|---|---|---|---|---|---|---|---|
| t_clk_wl | 0.543 | 0.748 | 0.417 | 0.598 | 0.489 | 0.758 | 0.396 | ns |
| wl_start | 0.019 | 0.030 | 0.011 | 0.023 | 0.015 | 0.031 | 0.012 | ns |
| i_cell | 70.2 | 55.9 | 83.7 | 55.6 | 87.6 | 49.5 | 98.7 | uA |
| c_bl | 20.7 | 20.7 | 20.7 | 20.8 | 20.6 | 20.8 | 20.6 | fF |
| t_clk_sae | 0.636 | 0.870 | 0.490 | 0.705 | 0.568 | 0.890 | 0.462 | ns |
| t_clk_dclk | 0.606 | 0.828 | 0.472 | 0.674 | 0.542 | 0.846 | 0.444 | ns |
| t_decide, stream (0 / 1) | 0.208 / 0.208 | 0.249 / 0.248 | 0.187 / 0.187 | 0.263 / 0.263 | 0.165 / 0.165 | 0.294 / 0.294 | 0.150 / 0.150 | ns |
| t_decide, after a gap (0 / 1) | 0.212 / 0.212 | 0.252 / 0.252 | 0.192 / 0.192 | 0.270 / 0.270 | 0.168 / 0.168 | 0.301 / 0.301 | 0.152 / 0.152 | ns |
| t_latch (Q falling / rising) | 0.191 / 0.192 | 0.278 / 0.282 | 0.148 / 0.147 | 0.212 / 0.213 | 0.169 / 0.169 | 0.296 / 0.300 | 0.130 / 0.129 | ns |
| offset mean / sigma, 8 samples | 0.1 / 4.5 | 0.1 / 4.6 | 0.1 / 4.4 | -0.2 / 4.5 | 0.3 / 4.5 | -0.2 / 4.5 | 0.4 / 4.4 | mV |
| t_clk_cut (read) | 0.779 | 1.062 | 0.609 | 0.882 | 0.689 | 1.087 | 0.572 | ns |
| t_clk_cutw (write) | 1.028 | 1.329 | 0.833 | 1.176 | 0.887 | 1.452 | 0.736 | ns |
| t_write | 0.060 | 0.073 | 0.050 | 0.073 | 0.049 | 0.079 | 0.045 | ns |
| t_restore | 0.213 | 0.269 | 0.161 | 0.211 | 0.201 | 0.294 | 0.147 | ns |
| wordline peak, read | 101.7 | 102.6 | 101.2 | 102.1 | 101.4 | 102.0 | 101.7 | % of VDDA |
| model access | 1.039 | 1.404 | 0.830 | 1.188 | 0.906 | 1.491 | 0.744 | ns |
| transistor access | 1.044 | 1.472 | 0.836 | 1.193 | 0.914 | 1.494 | 0.750 | ns |
| model error | 0.49 | 4.59 | 0.67 | 0.43 | 0.88 | 0.23 | 0.83 | % |
| model split at SAE | 248 | 248 | 255 | 224 | 271 | 241 | 265 | mV |
| transistor split at SAE | 240 | 236 | 249 | 220 | 258 | 233 | 253 | mV |

The model's split is 2 to 5 % above the transistor read's. Its bitline capacitance and cell current are those of a
read stream, while the transistor read comes after two deselected cycles. The offset of the model's columns is drawn
from the eight fixed-seed runs of its own bench, whose sigma (4.4 to 4.6 mV) is below the 40-sample figure of the
offset rows (6.58 mV at typical, 7.40 mV at fast). The smallest split, the transistors' 220 mV at sf, is 5 times
six sigma of the offset at fast (44 mV).

The regeneration constant tau measured zero within a picosecond between the full split and a quarter of it: the
decision is set by SAE's edge at these splits. Long records on the model (`make records`) are in doc/records.md.

The model follows the circuit's faults through its parameters. With the planted fault sae_early_tap (SAE taken from
the uncut window start) applied to a copy of version 1, the model bench at typical (`signoff sim
signoff/nutsa.toml model --corner typical`, 2026-12-25, extracted column) measured CLK to SAE at 0.781 ns against
0.961 ns, before the wordline's midpoint at 0.792 ns, and the model read no word, with no split at SAE. The
transistors still read the word with 0.6 mV at SAE, because their wordline stays on while the amplifier decides,
and the split row catches the fault. On the present design the same fault gives a split of 0.57 mV at typical and
no wrong bit (read bench on a patched copy, 2026-12-26), and the split row at typical catches it.

## BIST

rtl/nutsa_bist.sv runs March C- and the checkerboard pair over the macro's pins and reports pass, fail and the
first failing address (doc/bist.md). Its bench around the model, on the model's parameters at typical, passed its ten cases,
and no output was unknown after reset. It goes through the kit's OpenROAD flow at 250 MHz: 275 cells, 3,912 um2 of
cells, no routing, antenna, slew, capacitance or fanout violation, and a worst setup and hold slack of 0.091 and
0.124 ns, both at the slow library corner, with a 5 % derate.

## Plots

![Access time](access.png)

![Bitline split at the worst corner](split.png)

![Read butterflies](butterfly.png)

The plots are written by doc/plots.py from the waveforms and figures of a sign-off run.

## Sign-off

The figures come from the CI run of 2026-12-26 on commit eb16ddd (`.ci/run`, which calls `signoff run` on
signoff/nutsa.toml and signoff/column.toml) in a fresh clone with an empty HOME and a copy of the shared folder
beside it. column.toml ended in SIGNOFF PASS (lock, DRC, LVS, extraction, its bench and planted layout fault).
nutsa.toml ended in SIGNOFF OPEN: 36 of its 37 rows were met, the one missed (the swing at the read cut) is an open
item of signoff/pending, and its six planted faults were all caught. The plots are drawn by doc/plots.py from the
CI run of commit 44943d9, whose read, snm and pattern benches and circuits are those of commit eb16ddd.
