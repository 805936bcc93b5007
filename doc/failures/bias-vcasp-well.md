# Column bias: VCASP diode well on VDDH

## What was seen
A review of the departures from the plan worked the power-up of the column bias by hand. The VCASP master diode had its source on VAMP and its well on VDDH, so every column held a p+ junction from VAMP to VDDH. With VAMP up before VDDH, that junction is forward-biased by up to 2.8 V and feeds VDDH from VAMP through every column, with the well's parasitic PNP injecting into the substrate. No bench showed it, because every bench raises both lines together.

## Cause
The diode was placed in the default VDDH well when the amplifier moved to VAMP. Its pull-up to VAMP had the same well.

## Fix
The diode and its pull-up now sit in their own well on VAMP. Without body effect the diode was resized from w=0.5 l=8 to w=0.42 l=10, which keeps VCASP 1.5 to 1.7 V below VAMP. The datasheet now asks for VDDH up before VAMP. fd_gain and sub_loop were run again at every corner with no change beyond 0.001 V/V and 1 degree.
