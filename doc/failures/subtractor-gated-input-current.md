# Subtractor: input branch conducting while gated

## What was seen
With ENRD low the amplifier drew current from VDDH through its OUT clamp: 30 nA at tt with x at its dark level of 1.65 V, and 1.5 to 2.5 uA with x at 2.1 V, the level it takes when the stored BUF is low. The latter alone is several times the pixel's power budget.

## Cause
Only the PMOS source was gated. While gated, OUT is clamped to VDDH and x floats at 1.2 to 2.2 V depending on the stored BUF, so the input device and the cascode, whose gate line stays live, conduct from the clamp into the source diode.

## Fix
A thin-oxide switch (nfet_01v8) in the source diode's source, driven from a VDD-level copy of ENRD made in the subtractor, now cuts the input branch. The gated current is under 2.4 pA at every corner. The subtractor gained a VDD port for the level shifter.
