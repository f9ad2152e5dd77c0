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
| VDDA | supply | wordline supply, 1.30 to 1.40 V and at least 0.12 V above VDD, or tied to VDD (boost off) |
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

With the boost off, VDDA is tied to VDD (1.14 to 1.26 V) and the macro needs one supply. It reads and writes at
250 MHz at every corner, with the same pins, timing rules and mask. The access grows by 27 ps at typical and 45 ps
at slow and 85 C, to 1.565 ns there (CI run named under Sign-off). In that run the read bench at sf, -40 C and
1.26 V on both rails, where the mode is weakest for writes, wrote, read and masked with no error; the other corners
were last run with the boost off on commit eb16ddd, before the mask (doc/error_budget.md, Boost off).

![Timing diagram](timing.png)

The diagram is the read bench at typical (extracted): writes of words 0 and 15, a deselected cycle in which A and D
toggle, a read of word 0, two reads of word 15, and masked writes of word 15 and word 0. The inputs change one hold
time after each edge and, into the first write, the first read and the first masked write, one setup time before
it. A read's wordline stands at VDDA when SAE rises and falls back through half VDDA 0.12 to 0.20 ns later, while a
write keeps a longer window that ends 0.55 ns or more before CLK falls at 250 MHz.

## Timing

Times are at the pins, from CLK rising through half VDD, with each Q loaded by one sg13g2_inv_1. The figures are
from the CI run named under Sign-off.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| clock period | 4.0 | | ns | 250 MHz; the 2.0 ns checkerboard pattern passes at typical, slow and fast, see below |
| CLK high | see below | | ns | until a read's Q and a write's cut, at each corner |
| CLK low | see below | | ns | until the bitlines are restored, at each corner |
| setup of A, CEN, WEN, D, BWEN | 0.10 | | ns | published; measured worst per corner below |
| hold of A, CEN, WEN, D, BWEN | 0.15 | | ns | published; measured worst per corner below |
| CLK to Q valid (access) | 0.73 | 3.0 | ns | the earliest Q bit of any read (fast, -40 C) to the specification's limit; measured 0.751 to 1.520 ns for the last bit |

| Corner | Process | VDD/VDDA (V) | Temperature | Setup (ns) | Hold (ns) | Earliest Q bit (ns) | Access (ns) |
|---|---|---|---|---|---|---|---|
| typical | tt | 1.20/1.35 | -40, 27, 85 C | 0.055 | 0.055 | 0.983 / 1.024 / 1.065 | 1.006 / 1.049 / 1.097 |
| slow | ss | 1.14/1.30 | -40, 85 C | 0.089 | 0.071 | 1.394 / 1.462 | 1.429 / 1.520 |
| fast | ff | 1.26/1.40 | -40, 85 C | 0.035 | 0.040 | 0.732 / 0.816 | 0.751 / 0.842 |
| sf | sf | 1.14/1.30 | -40, 85 C | 0.070 | 0.060 | 1.108 / 1.164 | 1.133 / 1.204 |
| fs | fs | 1.26/1.40 | -40, 85 C | 0.042 | 0.048 | 0.893 / 0.994 | 0.912 / 1.019 |
| boost off, slow | ss | 1.14/1.14 | 85 C | | | 1.505 | 1.565 |

Setup and hold are the worst pin and direction of A, CEN and WEN at each corner's own temperature, from the setup
bench (schematic periphery); the access figures are from the read bench's reads of words 0 and 15 (extracted). D
and BWEN reach only the mask gates and the write drivers through latches of the same cell and are not swept; the
read bench changes them at exactly the published setup and hold at every corner and both temperature ends, and its
masked writes and reads found no error. The setup is set by CEN falling at every corner.

The clock phases that the circuit needs are those of its own sequence at each corner. CLK must stay high until the
last Q bit of a read has moved and a write's row has been cut (the later of the two is the read's Q at every
corner), and low until the bitlines stand at 90 % of VDD again after the write that pulled one of them to ground.

| Corner | CLK high, -40 C / 85 C (ns) | CLK low, -40 C / 85 C (ns) |
|---|---|---|
| typical | 1.01 / 1.10 (1.05 at 27 C) | 0.82 / 0.86 (0.85 at 27 C) |
| slow | 1.43 / 1.52 | 1.12 / 1.16 |
| fast | 0.75 / 0.84 | 0.61 / 0.65 |
| sf | 1.13 / 1.20 | 0.88 / 0.91 |
| fs | 0.91 / 1.02 | 0.77 / 0.82 |

The model holds a user to its own versions of these rules: CLK may not fall before a read's decision or its
wordline's cut or before a written cell flips, and may not rise again before the bitlines are restored (t_restore
in the table under Model, from the precharge's start). The checkerboard and its inverse at 2.0 ns (500 MHz, 1.0 ns
high and low) pass at typical in the CI run and at slow (-40 C) and fast (85 C) in runs outside CI on commit
7da7a52 (doc/error_budget.md), although the low phase is shorter than the 90 % restore at slow, because a read
needs much less than a full restore; the datasheet's clock is still 250 MHz.

## Specification

Every row of signoff/nutsa.toml, the specification's and the project's own, from the CI run named under Sign-off.
The periphery is the schematic, every column the extracted one; the noise and write margins are of two half-cells
(schematic), and the model and BIST rows of the model. The read rows (access, split and wordline at SAE, swing at
the cut) come from the read bench's reads of words 0 and 15.

| Row | Limit | Worst | Where | Status |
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

## Power

| Figure | Value | Where | Source |
|---|---|---|---|
| energy of a read (every Q bit moving) | 3.28 pJ | typical, 27 C | extracted |
| energy of a write (every bit written) | 2.30 pJ | typical, 27 C | extracted |
| energy of a deselected cycle | 0.48 pJ | typical, 27 C | extracted |
| power at 250 MHz, reads and writes alternating | 0.70 mW | typical, 27 C | extracted |
| power at 250 MHz, reads only | 0.82 mW | typical, 27 C | extracted |
| standby current, CEN high, clock stopped, both rails | 1.58 uA (2.0 uW) | fast, 85 C | extracted |

A read's VDDA energy is 0.34 pJ, the selected row and the replica row. Most of the rest is the sense amplifiers'
internal nodes and the bitlines' restore after the sense pair's kickback, which pulls both bitlines of every column
down by 0.55 to 0.72 V once SAE fires (doc/error_budget.md). The data and mask latches are clocked only on enabled
writes, so D and BWEN may move during reads and deselected cycles without clocking them. CI run named under
Sign-off.

## Area

The column (16 bitcells, precharge, write driver and sense amplifier) is drawn: 4.30 by 63.91 um, 274.81 um2
(column.area_um2 of the CI run, from the drawn layout). Sixteen columns take 68.8 by 63.91 um, 4,397 um2. The
periphery (16 wordline drivers and the replica row's, two predecoders, the timing block, 38 input latches, 16 mask
gates and 16 output latches, 1,280 devices) is not drawn, and at the density of the kit's sg13g2_inv_1 it would take
about 3,460 um2 before routing, so the macro is estimated at 7,850 um2.

## Model

rtl/nutsa_model.sv is a real-number model of the macro for Icarus Verilog 13 with the macro's pins. It writes and
reads a 16 by 16 array, and a read's Q bit moves at

    t = max(t_clk_sae + t_decide(v, g) + tau ln(split_ref / s_net), t_clk_dclk) + t_latch(v)

after CLK, where v is the bit read and the split at SAE is

    s = (i_cell / c_bl) (t_clk_sae - t_clk_wl - wl_start)

with s_net, s less the column's offset, signed by the bit. t_decide moves from its value in a read stream to its
value after a gap, with the gap g since the previous read's SAE. A column whose s_net is not positive reads unknown.
Each column's offset is drawn once from the offset mean and sigma with a fixed seed. A write stores D when its cell
flips, t_clk_wl + t_write after CLK, in the bits whose BWEN is low. Q goes unknown, and the addressed word (or every word, when A is at fault) is
corrupted, when an input moves inside its setup or hold window, when CLK falls before a read's decision or its
wordline's cut or before a written cell flips, or when it rises again before the bitlines are restored: two
accesses in one clock phase.

The parameters are plusargs. The model bench (`model`, nutsa/model.py) measures them at the corner in hand with
block benches of the macro's own cells, simulated through signoff's corner: the control bench (clock buffer,
control, the write chain and replica row, input latches and row decoder, loaded by 16 columns' periphery, one cell of
each on the selected row and the extracted column's wire capacitance), the bitline bench (one extracted column: a
test current for c_bl, a write for t_write, the restore), the sense bench (two extracted columns reading a zero and
a one through a wordline driver, with a copy of the macro's SAE stage into 16 columns' load, in a stream and after a
12 ns gap), and the offset bench (nominal, and eight fixed-seed mismatch runs searched to 0.94 mV, each after a first decision
as in a read stream). It then holds the model's access time to a transistor read of the whole macro at the same corner:
word 0, two deselected cycles and word 15, every Q bit moving.

The table below is from the CI run named under Sign-off. The model's access lies within 0.51 to 1.73 % of the
transistors' at every corner and temperature end but slow at -40 C, where the model reads 1.382 ns against 1.454 ns,
4.94 % (4.59 % before the mask). The model's steps at slow and -40 C summed to within 5 ps of the read bench's
column 0 before the mask, and the model has no delay that differs from one column to the next; the rest of the
difference was not traced (doc/notes/model-sae-stage-copy.md). The model bench's transistor read and block benches
carry BWEN tied low; the model's masked writes are checked by the rule tests and the BIST bench.

| Parameter | typical | slow | fast | sf | fs | slow, 85 C | fast, -40 C | Unit |
|---|---|---|---|---|---|---|---|---|
| t_clk_wl | 0.530 | 0.729 | 0.406 | 0.581 | 0.478 | 0.739 | 0.386 | ns |
| wl_start | 0.019 | 0.030 | 0.011 | 0.023 | 0.015 | 0.031 | 0.012 | ns |
| i_cell | 69.9 | 55.7 | 83.4 | 55.2 | 87.3 | 49.3 | 98.2 | uA |
| c_bl | 20.2 | 20.2 | 20.2 | 20.2 | 20.1 | 20.3 | 20.1 | fF |
| t_clk_sae | 0.621 | 0.850 | 0.478 | 0.686 | 0.556 | 0.869 | 0.452 | ns |
| t_clk_dclk | 0.593 | 0.810 | 0.462 | 0.658 | 0.532 | 0.828 | 0.434 | ns |
| t_decide, stream (0 / 1) | 0.207 / 0.206 | 0.247 / 0.246 | 0.187 / 0.186 | 0.262 / 0.262 | 0.164 / 0.164 | 0.292 / 0.292 | 0.149 / 0.149 | ns |
| t_decide, after a gap (0 / 1) | 0.211 / 0.210 | 0.250 / 0.250 | 0.191 / 0.191 | 0.269 / 0.268 | 0.167 / 0.166 | 0.299 / 0.299 | 0.151 / 0.151 | ns |
| t_latch (Q falling / rising) | 0.191 / 0.191 | 0.278 / 0.282 | 0.148 / 0.147 | 0.212 / 0.213 | 0.169 / 0.169 | 0.296 / 0.300 | 0.130 / 0.129 | ns |
| offset mean / sigma, 8 samples | -0.1 / 5.3 | -0.1 / 4.7 | 0.1 / 5.8 | -0.2 / 5.0 | 0.3 / 5.2 | -0.3 / 5.0 | 0.3 / 5.3 | mV |
| t_clk_cut (read) | 0.766 | 1.044 | 0.598 | 0.865 | 0.678 | 1.069 | 0.563 | ns |
| t_clk_cutw (write) | 1.025 | 1.325 | 0.829 | 1.169 | 0.885 | 1.448 | 0.732 | ns |
| t_write | 0.060 | 0.073 | 0.050 | 0.073 | 0.049 | 0.079 | 0.045 | ns |
| t_restore | 0.207 | 0.263 | 0.156 | 0.205 | 0.196 | 0.289 | 0.141 | ns |
| wordline peak, read | 101.7 | 102.6 | 101.2 | 102.1 | 101.4 | 102.0 | 101.8 | % of VDDA |
| model access | 1.023 | 1.382 | 0.818 | 1.168 | 0.892 | 1.468 | 0.732 | ns |
| transistor access | 1.029 | 1.454 | 0.824 | 1.174 | 0.908 | 1.477 | 0.740 | ns |
| model error | 0.61 | 4.94 | 0.72 | 0.51 | 1.73 | 0.59 | 1.06 | % |
| model split at SAE | 248 | 248 | 256 | 225 | 271 | 241 | 265 | mV |
| transistor split at SAE | 242 | 237 | 250 | 222 | 259 | 234 | 255 | mV |

The model's split is 1.5 to 4.7 % above the transistor read's. Its bitline capacitance and cell current are those
of a read stream, while the transistor read comes after two deselected cycles. The offset of the model's columns is
drawn from the eight fixed-seed runs of its own bench, whose sigma (4.7 to 5.8 mV) is below the 40-sample figure of
the offset rows (6.34 mV at typical, 7.48 mV at fast). The smallest split on words 0 and 15, the transistors' 222 mV
at sf, is 4.9 times six sigma of the offset at fast (45 mV).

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

rtl/nutsa_bist.sv runs March C- with every read repeated, the checkerboard, its inverse and the checkerboard again,
and two masked-write elements over the macro's pins, registers q before comparing it, and reports pass, fail and the
first failing address (doc/bist.md). Its bench runs it around the model on the model's parameters at typical, in the
timed mode and in the zero-delay mode, and injects faults into the model's array. In the CI run it passed with no
output unknown after reset, and caught these faults:

| Fault | Caught |
|---|---|
| stuck-at | 4 of 4 |
| transition | 2 of 2 |
| coupling between words | 5 of 5 |
| coupling between bits of one word | 6 of 7 |
| address decoder | 2 of 2 |
| destructive read | 2 of 2 |
| deceptive destructive read (the read returns the right value, then the cell flips) | 2 of 2 |
| a masked write that writes a masked bit | 2 of 2 |

The one miss is a listed case: coupling between bits 2 and 4 of one word, which every background sets alike. The
BIST goes through the kit's OpenROAD flow at 250 MHz with the macro's pins timed against a clock that carries the
BIST's own clock-tree latency (0.46 ns at slow, 0.20 ns at fast) and 0.10 ns of uncertainty: 408 cells, 6,280 um2 of
cells, no routing, antenna, slew, capacitance or fanout violation, and a worst setup and hold slack of 1.124 and
0.142 ns, setup at the slow library corner and hold at the fast one, with a 5 % derate.

## Simulation

rtl/nutsa_model.sv is the model for a user's logic simulation and rtl/nutsa_macro.sv gives it the macro's cell name,
nutsa_macro; rtl/nutsa_macro_stub.sv holds the same ports with no contents for synthesis. The model is timed by
default. The plusarg +nutsa_zero_delay turns every timing check off, takes the inputs as they stand when CLK rises
and moves Q 0.10 ns after the edge, so a design whose flip-flops change the macro's inputs at the clock edge
simulates. doc/simulation.md describes both modes, the rules that the timed mode checks and what a broken rule
spoils.

## Plots

![Access time](access.png)

![Bitline split at the worst corner](split.png)

![Read butterflies](butterfly.png)

The plots are written by doc/plots.py from the waveforms and figures of a sign-off run.

## Sign-off

The figures come from the CI run of 2026-12-26 on commit 7d01dc1 (`.ci/run`, which calls `signoff run` on
signoff/nutsa.toml and signoff/column.toml) in a fresh clone with an empty HOME and a copy of the shared folder
beside it. column.toml ended in SIGNOFF PASS (lock, DRC, LVS, extraction, its bench and planted layout fault).
nutsa.toml ended in SIGNOFF OPEN: 36 of its 39 rows were met, the three missed (the swing at the read cut and the
design's energy and standby budgets) are open items of signoff/pending, and its seven planted faults were all
caught. The plots are drawn by doc/plots.py from the CI run of commit 7da7a52, whose circuits are the same and whose
figures are the same but the offsets, which the searches' coarser step moved (6.30 to 6.34 mV at typical, 7.41 to
7.48 mV at fast; doc/notes/cpu-of-the-mask.md).
