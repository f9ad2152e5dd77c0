# Repeated device names in a typed-out leaf

## Symptom
Every read run stopped with "device already exists" for xdut.xtime.xctrl.xmpsa1 (2026-12-25).

## Cause
xschem/leaves.py names a gate's devices from its group name and an index. A taper inverter named SA1 gave MPSA1,
which the SAE NAND named SA had already used for its second input.

## Fix
The taper stages got names of their own. A group name must not be another group's name with a digit added.
