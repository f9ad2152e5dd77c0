# Two traps of a Magic script that is run again

## Symptom
After a change to layout/nutsa_column.tcl the kit's DRC deck reported spacing errors between vias that the script
no longer drew, and a stack of a Via1 and a Via2 at one place came out of Magic as cuts 0.24 um wide.

## Cause
Magic's `load` reads back a cell that an earlier run left in build/layout and paints onto it. Via1 and Via2 both
live on Magic's Metal2 plane, so painting one over the other at the same place merges them into odd shapes.

## Fix
The script deletes the .mag and .gds files in build/layout before it draws, and no via is painted over another:
every landing puts its Via2 beside its Via1 on a Metal2 pad grown to the minimum area.
