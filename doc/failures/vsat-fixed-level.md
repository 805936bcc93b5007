# Gain switch level fixed while S1's dark level moved

## What was seen
fullscale in real 1 ms frames at fs, 70 C and high supplies (`signoff sim benches/crossings.toml fullscale --corner fs_hot_high`, schematic blocks with the extracted core) read S1 in darkness at 1.905 V, below VSAT (1.93 V) and the loaded REF (1.956 V), so the gain chose S2 in darkness and the bench gave no window and no ratio. S1 kept its slope only to 5 fC of light there. At ss, 0 C and high supplies the same bench found S1's window at 8.7 fC of light with S1 bending at 10 fC.

## Cause
S1's dark level follows SF1's and SF2's gate-source voltages, the reset's charge injection and the frame's dark charge (2.8 fC at 70 C), which together move it by more than 0.7 V over the corners and crossings. A fixed VSAT puts the switch point at a fixed voltage, so the window in light is whatever is left between the two, from nothing at fs and 70 C to more than S1's full well when cold.

## Fix
VSAT is made in each column by a dark reference pixel (cells/fujev_vsat.spice): a shielded photodiode, front end and memory on the pixels' own lines, whose S1 is copied onto the VSAT line by a unity-gain buffer while the pixels load REF. Its STEP line falls by vsat_step (1.3 V) after the transfer, so the test capacitor takes about 3.4 fC off its FD and VSAT sits that charge of light below S1's dark level, with the frame's dark charge included. fullscale then finds S1's window at 2.1 to 4.6 fC of light at the three corners and seven crossings, each under S1's bend.
