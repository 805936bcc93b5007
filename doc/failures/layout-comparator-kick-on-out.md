# Layout: comparator decision kicked OUT at the read

## What was seen
The first extracted core gave a frame-difference gain of 0.968 at tt against 0.995 on the schematic, with 0.955 for falling BUF steps and 1.000 for rising ones. OUT was still moving by 0.36 mV at the strobe, and every frame that decided UP read about 2 to 4.6 mV low.

## Cause
Every capacitor net ran along a lane to a riser at the left edge of the core and back across the channel to its transistors, so OUT shared about 26 um of neighbouring tracks with REF and with the OTA output. Extraction gave 6.5 fF from OUT to REF and 2.7 fF from OUT to the OTA output. The OTA output swings by volts at the decision, which falls on the read instant, and its direction follows the sign of the frame difference, so the error looked like a gain that differed between the two halves.

## Fix
Each capacitor net now rises to the channel at its own capacitor, on a track of its own, and the risers keep clear of the upper row's wires. OUT to REF and OUT to the OTA output each fell below 0.3 fF. In the same bench the gain became 0.976 at tt, with 0.9759 and 0.9754 for the two halves, and OUT moved by 0.01 mV after the strobe. The rest of the loss came from an unequal coupling of x to BUF and OUT, mended next. REF was later given the top track of its group with a free track above it, which took its coupling to the OTA output from 2.3 to 1.2 fF.
