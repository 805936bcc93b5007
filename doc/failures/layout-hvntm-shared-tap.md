# Layout: HVNTM spacing between guard rings that share a tap

## What was seen
With the transistors' guard rings abutted on a shared tap bar, Magic's full DRC reported 106 HVNTM spacing errors (hvntm.2) in the NMOS row, with 72 mcon spacing errors and 26 subcell overlap errors where rings of unequal height met.

## Cause
HVNTM is cut back 0.185 um around every p+ tap, so the implants of two NMOS on either side of one 0.29 um bar come 0.66 um apart, under the 0.7 um rule. Two rings of different height also place their contact rows at different positions on the shared bar.

## Fix
The rings stand 0.6 um apart, which leaves 0.31 um between the taps and lets the PMOS wells merge across the gap. A change of body net or of oxide takes 3.0 um, because two high-voltage wells on different nets need 2.0 um (nwell.8). Magic's full DRC is clean and each row grew by about 10 um.
