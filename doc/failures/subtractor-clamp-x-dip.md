# Subtractor: x pulled to VSS as ENRD falls

## What was seen
fd_gain at ss_cold, with BUF stored at 2.64 V and the column loaded, showed x at -9 mV for about 1 ns right after ENRD fell.

## Cause
The memory holds BUF at VSS while gated and pulls it down within a few ns. The minimum-size OUT clamp could not supply the charge that C2 needs to hold OUT during that fall, so OUT followed BUF down to 0.38 V and took x with it, to the edge of the reset switch's n+ junction.

## Fix
The clamp is now w=2 l=0.5. In the same case x stays above 0.87 V, and over fd_gain's whole run at every corner, with BUF read from 0.90 to 2.65 V, x stays between 0.89 and 2.92 V. A slower fall of BUF in the memory would give more margin.
