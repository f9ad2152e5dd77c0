# Simulating the macro

nutsa_model (rtl/nutsa_model.sv) is the macro for logic simulation in SystemVerilog. It holds a 16 by 16 array,
has the macro's logic pins and no supplies, and runs in Icarus Verilog 13, the simulator that the project's benches
use. By default it is timed: it checks the macro's timing rules and moves Q when the read circuit would. In
zero-delay mode it checks no timing and moves Q a fixed delay after the clock, for register-transfer simulation of
a design whose inputs to the macro change at the clock edge.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | clock, inputs taken at the rising edge |
| A | input | 4 | word address |
| CEN | input | 1 | chip enable, active low |
| WEN | input | 1 | write enable, active low (high reads) |
| D | input | 16 | write data |
| BWEN | input | 16 | bit-write enable, active low, taken with D |
| Q | output | 16 | read data, unknown until the first read |

A write stores D[i] where BWEN[i] is low, and leaves every other bit of the word at its value. An unknown BWEN bit
makes its bit unknown, as an unknown D bit does. Reads and deselected cycles ignore D and BWEN. With BWEN tied
low, every write stores the whole word.

## Timed mode

The model takes the inputs at the rising edge of CLK and decides the access once the hold window has closed. A
read's Q bits move at the access time that the model's parameters give, and a write stores D when the cell flips.
The parameters are plusargs, listed with the access formula in the datasheet's Model section. Setup (0.10 ns) and
hold (0.15 ns) are those of the datasheet, and an input may move exactly one setup time before the edge or exactly
one hold time after it, because both checks allow 1 fs for rounding.

A broken rule prints a line starting with `nutsa_model:`, adds one to the model's `violations` count and spoils what
the circuit could spoil.

| Rule broken | Effect |
|---|---|
| CEN, A or WEN unknown, or moved inside its setup or hold | Q unknown, the addressed word unknown, every word unknown when A is at fault |
| D moved inside its setup or hold on a write | the written bits unknown |
| BWEN moved inside its setup or hold on a write | the word unknown |
| CLK fell before the written cells flipped | the written bits unknown |
| CLK fell before a read's decision or its wordline's cut | the Q bits not yet decided unknown |
| CLK low too short to restore the bitlines before a read | Q unknown |
| split at the sense amplifier below a column's offset | that Q bit unknown |

A design whose registers drive the macro with no delay changes A, CEN, WEN, D and BWEN at the edge, inside the hold
window, so in timed mode every access counts as a violation. Such a design is simulated in zero-delay mode.

## Zero-delay mode

The plusarg `+nutsa_zero_delay` selects the mode for the whole simulation, for example

    iverilog -g2012 -o design.vvp design.sv rtl/nutsa_model.sv
    vvp design.vvp +nutsa_zero_delay

The model then takes A, CEN, WEN, D and BWEN as they stand when CLK rises, before the nonblocking assignments of
that time step, so flip-flops clocked by the same edge may change them at the edge. A write stores at the edge. A
read's Q moves 0.10 ns after the edge (t_zero_q) and holds until the next read. No setup, hold or clock phase is
checked. An unknown CEN, A or WEN still counts as a violation, makes Q unknown and spoils the addressed word, or
every word when A is unknown.

CLK must reach the model in the same time step as the clock of the registers that drive it, through continuous
assignments only. A CLK that comes from a nonblocking assignment or through a delay lets the model take the new
inputs.

## Synthesis stub

rtl/nutsa_macro_stub.sv holds nutsa_macro, a module with the model's ports in the same order and no contents,
marked `(* blackbox *)`. Synthesis keeps it as one cell instance (Yosys with read_slang), to be placed with the
macro's own abstract once the macro is drawn. Its name is the macro's cell name, as in the SPICE netlist. For
simulation, rtl/nutsa_macro.sv gives a module of the same name and ports that instances nutsa_model, so a design
that instances nutsa_macro is simulated with rtl/nutsa_macro.sv and rtl/nutsa_model.sv and synthesised with the
stub.

## Verification

The rule tests (tests/test_model_rules.py) run the model in Icarus with A, CEN, WEN and BWEN moved inside their
windows, short clock phases, an early sense enable, a masked write, an unknown BWEN bit and an unknown address, with
inputs at exactly the published setup and hold, and in zero-delay mode with inputs that move at the edge. A
further test runs rtl/nutsa_macro.sv in zero-delay mode through a masked write and checks that its ports are the
stub's. The BIST testbench runs the whole BIST against the model in both modes (The BIST, section Bench).
