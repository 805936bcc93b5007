# Comparator: tail switch charge on VBN at wake-up

## What was seen
With the OTA tail gated by a thin-oxide switch in its source, and the bias lines loaded by the other 239 pixels of the column, OUT was 46 mV below its settled level at STB_UP in a frame with no change at BUF (tt). VBN fell 150 mV at each ENRD edge, VBP rose 30 mV and VCASN fell 86 mV, and none had settled 5.8 us later.

## Cause
While gated, the tail's source rises to about 0.55 V, and at wake-up it falls to VSS, so the tail (w=1 l=4) took 3.0 fC from VBN in each pixel. The column master makes VBP from VBN and VCASN from VBP, so the dip reaches the amplifier's source current. V* moves about 1 mV per mV of VBP, and OUT moves about twice as much as V*.

## Fix
The tail is now w=0.42 l=2, which carries 0.31 to 0.41 uA from the same VBN and takes 0.78 fC at wake-up. On the same 240-row column OUT was then 6.0 mV (tt), 4.9 mV (ss_cold) and 6.1 mV (ff_hot) off at STB_UP, and on a 120-row column 1.3 to 1.5 mV. A single pixel on the same bias is within 0.18 mV, so what is left comes from the column's bias lines, which must be back within about 0.25 mV of their level at the store by STB_UP.
