# Gain switch after S1's bend at ff with high capacitors

## What was seen
With the reference's STEP at 1.5 V, fullscale at ff, 70 C, high supplies and high resistors and capacitors (`signoff sim benches/crossings.toml fullscale --corner ff_rc_high`) found S1's window at 4.72 fC of light and S1 bending at 5 fC, and the gain chose S1 at 5 fC and S2 only at 6 fC. At ff_hot the same step gave a window of 2.54 fC, at tt 3.83 fC and at sf_cold_low 5.24 fC.

## Cause
The reference's charge is the test capacitor times the step, so it follows the MIM capacitors' corner (FD measured 10.2 fF at ff_hot and 14.8 fF at ff_rc_high), while S1's bend at 70 C is set by the photodiode's full well less its dark charge, which does not follow the MIM. The gain decision also falls 10 to 60 mV below the loaded REF (doc/failures/comparator-gain-decision-offset.md), which adds up to 1 fC at ff_rc_high.

## Fix
STEP falls by 1.3 V. The window is then 2.13 fC at ff_hot and 2.08 fC at fs_hot_high (its lower end), and at ff_rc_high the window is 4.0 fC and the gain switches at 5 fC, where S1 still holds its slope. The margin is thin at both ends. A reference charge that follows the photodiode's full well, or a gain decision referred to VSAT, would widen it.
