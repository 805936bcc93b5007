# Frames: latch flipped by a long time step

## What was seen
frames at ss_cold in 1 ms frames, with the time step capped at 0.2 us, decoded frame 8 as ON where nothing moved. GAIN_PREV took GAIN (S2) at CPY and held it for 3 us, then fell to 0 between 18.0 and 18.5 us into the frame, while CPY was low and no line of the drive moved.

## Cause
The flip is numerical. The same deck with the step capped at 0.1 us, or with Gear integration at 0.2 us, held the latch and decided every frame right. Each latch node holds only a few femtocoulombs, so a long trapezoidal step can settle Newton in the latch's other state without the truncation error check rejecting it (the same mechanism as latches-state-loss-at-enrd-edge).

## Fix
frames caps its step at 0.1 us, which costs about 30% more run time than 0.2 us. A latch with more charge on its storage nodes, or Gear integration for every deck, would remove the hazard rather than avoid it.

Later, to bring CI's cost down, frames and the model bench's pixel sequence moved to Gear integration with a 1 us cap. frames then decided every frame right at tt, ss_cold and ff_hot, with the decided and stored BUF of each static frame within 0.05 mV, in about half the time of trapezoidal steps under 0.1 us.
