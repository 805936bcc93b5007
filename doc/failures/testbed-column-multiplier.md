# Testbed: instance multiplier lost on the column load

## What was seen
A pixel instance given m=3 drew the same supply current and took the same charge from a pulsed line as a single pixel, a third of three separate instances.

## Cause
The kit's transistors and MIM capacitors are subcircuits. ngspice does not pass a multiplier on a subcircuit instance down into the subcircuits that it contains, while m on the kit device itself does scale it.

## Fix
The column's other pixels are one generated copy of the pixel's cells, in which scripts/column_load.tcl puts m = N - 1 on every kit device and capacitor and renames each subcircuit NAME_load. `make column-load` builds it from the cells into build/column_load.spice, so it follows every change of a cell.
