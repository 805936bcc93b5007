# Subtractor: low gain at ff_hot from the source's impact ionization

## What was seen
The amplifier's open-loop gain was 52 dB at tt and ss_cold but 35 dB at ff_hot, and the amplify loop gain of sub_loop fell to 33 dB there. The gain from x to OUT also changed by a factor of seven over OUT's swing of V* +- 0.3 V at ff_hot, so the frame-difference gain depended on the step.

## Cause
The PMOS source XM3 (w=1 l=4, the column master's size) has about 2 V across it at ff_hot, with OUT near 1.7 V and VDDH at 3.63 V. In that bin the kit's ff model gives it 20 to 30 nA of substrate current from impact ionization, which rises steeply with its drain voltage, so its output resistance drops from about 180 MOhm to 22 to 32 MOhm. Widths of 1.26 um and more at l=4, or l=8, fall in bins without the effect. Other corners are not affected.

## Fix
XM3 is now w=1.5 l=4, which carries 1.25 times the master's current (375 nA at tt) with 113 to 163 MOhm of output resistance at every corner. The open-loop gain is 51 to 52 dB at all three corners, at least 267 V/V over the whole swing, and fd_gain at ff_hot went from 0.979 to 0.995. The memory buffer's source has the same size and the same substrate current, which matters less in a follower.
