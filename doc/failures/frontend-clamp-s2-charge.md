# Front end: anti-blooming clamp took charge from S2

## What was seen
With the clamp's gate at 2.1 V, fullscale at ff_hot in 1 ms frames gave S2 a full scale of 81 fC, against 98 fC without the clamp. S1 read the clamp's level at BUF (1.53 V) from 60 fC of light upwards, far below the level at which FD+CS itself was clamped.

## Cause
In S2's range the photodiode is full when the frame starts. The transfer with OVF off shares its charge with FD alone, so FD dips 0.15 to 0.3 V below the level of FD+CS before OVF closes again. The clamp caught that dip and added charge to FD, which S2 then lacked.

## Fix
VAB is now 1.8 V, which holds a saturated FD near 0.9 V at ss_cold and 1.1 V at ff_hot. S2's full scale at ff_hot is 92 fC, and 123 fC (tt) and 150 fC (ss_cold) where the clamp is lower. Light of 200 fC in a frame now leaves FD at 0.8 V or more and the photodiode at 0.2 V or more at ss_cold, and the stored and decided BUF of a static saturated pair agree within 0.8 mV at every corner.
