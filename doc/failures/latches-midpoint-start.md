# Latches starting at their midpoint

In the offset bench at tt with mismatch (sample 2), the operating point left the GAIN latch's storage node at 0.75 V, and VDD drew 8 uA before the first strobe.

A static latch is a loop of two inverters, and the DC solution can settle at the loop's metastable midpoint. The latches have no reset, because every one is written in each frame before it is read.

The fix is in the decks. Every deck that contains fujev_latches gives the storage nodes um, dm, gm and pm an initial condition (for example `.ic v(xpix.xlat.um)=0`), so the transient starts with each latch in a defined state.
