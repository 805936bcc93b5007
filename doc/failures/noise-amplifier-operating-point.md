# Noise bench: amplifier at a rail

## What was seen
The noise bench gave 1.27 mV at tt, met against 1.5 mV. After an unrelated change to how the benches build the column bias, the same bench gave 1.48 mV. An operating point printed from the small-signal copies showed X at 2.80 V with OUT at 0 V in one build, and X at 0.93 V with OUT at 2.74 V in the other. Neither is the amplifier's working point (X and OUT at V*, 1.78 V).

## Cause
The copies that estimate the follower and amplifier noise in the decision hold the reset switch open, as it is in the decision. X then has no DC path, and the operating point left it wherever the solver's gmin stepping settled, with the amplifier at a rail. The noise of a railed amplifier was integrated, and any change elsewhere in the deck moved the result.

## Fix
A noiseless 100 GOhm resistor from X to OUT in each copy holds X at V*, with its pole under 20 Hz, below the 1 kHz start of the integration. The bench now checks that OUT sits on X within 10 mV in both copies and prints no figure otherwise. With the amplifier biased right, the estimate is 1.66 mV at tt, which misses the limit. The source followers (1.17 mV, mostly SF2's thermal noise over OUT's full bandwidth) and the amplifier (0.55 mV) dominate, and the row is on the pending list.
