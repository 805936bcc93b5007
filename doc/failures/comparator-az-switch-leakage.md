# Comparator: auto-zero switch leaking onto REF while gated

## What was seen
drift at ff_hot gave REF a change of 2.2 to 2.7 mV over the gated millisecond, read as 230 to 270 fA of leakage, and the decision saw 10 to 14 mV in all with the amplifier's own leakage.

## Cause
OUT is clamped to VDDH while gated, so INP is at VDDH and the gated OTA output rises to within 20 mV of VDDH. The PMOS half of the auto-zero switch then has no gate drive, and at l=0.5 it leaked about 0.5 pA onto REF at ff_hot.

## Fix
The PMOS auto-zero switch and its dummy are now l=1, keeping the dummy at half the switch. REF now moves 0.36 mV at ff_hot and the decision 0.29 mV.
