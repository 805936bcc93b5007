# Noise bench: follower term and gains after loading OUT

## What was seen
With 100 fF added at OUT, the follower term, taken as the chain copy's total minus that of an amplifier copy driven from an ideal BUF source, went negative. Separately, on the column loaded with its other pixels, the chain gains read at the decision gave a frame-difference gain of 0.18 against a real gain of 1.

## Cause
The amplifier's noise gain depends on BUF's source impedance. With an ideal source on BUF, C1 stays grounded at every frequency, while the memory buffer's output resistance lifts C1 above a few MHz. The copy with the ideal source therefore overstated the amplifier, by more than the follower's share once OUT was band-limited. The gain reading failed because the bias lines were still settling at 20.6 us and, in the first case, because the column load had been built from older cells.

## Fix
The amplifier's share is now summed from its own devices in the chain copy, and the chain's remainder is taken as the follower and bias term, so both terms are positive by construction. The chain gains are read at 28.9 us, when the bias lines have settled. The deck prints no figure unless every term is positive.
