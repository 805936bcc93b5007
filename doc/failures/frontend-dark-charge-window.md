# Front end: dark charge filled S1 in a real frame

## What was seen
fullscale in real 1 ms frames at ff_hot, with VSAT at 2.1 V and VTXL at 1.5 V, read S1 in darkness at 2.122 V against a loaded REF of 2.105 V. S1's window from darkness to its switch point was 0.20 fC, against 3.0 fC in the 40 us frames used before. S1 also left its line after about 2.3 fC of light, so the photodiode held about 5 fC in all.

## Cause
The kit's 4 x 4 um photodiode leaks 2.86 pA at 70 C, nearly independent of its bias, which is 2.8 fC and 233 mV at BUF in a 1 ms frame. The short frames integrated a tenth of it. At 70 C the overflow barrier under TX also leaks more over a millisecond, which lowers the full well.

## Fix
VTXL is now 0.9 V and VTXH 2.4 V, which gives the photodiode about 7.8 fC at ff_hot and 9 to 10 fC at tt and ss_cold, and lowers the transfer level so FD's window stays above it. VSAT is now 1.93 V. In the same bench S1's window is 7.0 fC (tt), 9.1 fC (ss_cold) and 2.2 fC of light on top of the dark charge (ff_hot), and S1 keeps its slope to 9, 10 and 5 fC. A fixed VSAT cannot give ff_hot more, because S1's gain is 54 mV/fC at ss_cold and 83 mV/fC at ff_hot, and the ss_cold switch point must stay under its full well.
