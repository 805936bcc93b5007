# Testbed: probes of the drawn core lost in nested decks

## What was seen
The first sign-off run with the drawn core in the pixel configuration gave no figure for fullscale, test_mode, frames and scene ("no such vector as v(xtb.xpix.xcore.xcmp.ref)"), and noise stopped on the names of the amplifier's devices, while drift, which instantiates the core at its top level, ran.

## Cause
signoff rewrites a probe written as in the schematic onto the extracted netlist only where the drawn cell is instantiated at the deck's top level. In the testbed the core sits at xtb.xpix.xcore, so the probe kept its schematic name, which the flat extracted core does not have. The extraction also renames every device, so the per-device noise sums found nothing.

## Fix
Decks that reach the core through the testbed probe REF by the name that the layout labels in its top cell (xcmp_ref). The noise bench's .noise copies use a schematic core built from the subtractor and comparator cells, and says so. These decks no longer run with `--schematic`.
