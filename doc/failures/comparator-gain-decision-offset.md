# Gain decision offset with REF well above V*

## What was seen
With VSAT from the column's dark reference, REF is loaded 0.1 to 0.3 V above V* (2.16 V against 1.89 V at tt). fullscale (`signoff sim signoff/fujev.toml fullscale --corner tt`, STEP at 1.5 V) read S1 at 4 fC of light 20 mV below the loaded REF, and the gain still chose S1 there. At ff with high resistors and capacitors (`--corner ff_rc_high` of benches/crossings.toml) S1 was 12.7 mV below REF when the gain chose S1. REF read at 25.9 us also sat 10 mV lower in the frames whose S1 was near REF than in the others.

## Cause
Not traced to a device. The OTA is auto-zeroed at V* and decides the gain with both inputs well above it, so its balance is not the one stored. Its output also kicks REF through the input device's gate-drain capacitance by an amount that depends on how far it swings (doc/failures/model-ref-kick.md).

## Fix
None in the comparator. fullscale prints the bracket of the decision's threshold against the loaded REF from the points on either side of the switch, and holds the switch itself to S1's window and bend rather than to REF within a few millivolts. The offset moves the switch by 0.2 to 1 fC of light, and the reference's step was chosen with it. Strobes A and B see the same offset; the hysteresis between them turned out to be divided by the OTA's output-to-REF loop (doc/failures/comparator-gain-hysteresis-loop.md), which also has the flips measured on the core at each corner.
