# Subtractor: x pulled below VSS while gated

## What was seen
The first run of the NMOS-input amplifier in the short frame sequence at tt decoded OFF in every static frame. At the decision OUT sat 98 mV below REF with no change at BUF, although fd_gain, with BUF near 1.9 V, showed no such loss.

## Cause
While ENRD is low, BUF is held at VSS and OUT was clamped to VSS too. Both falls couple onto the floating x through C1 and C2, about 0.45 of each. With BUF at 2.42 V in darkness and V* at 1.86 V, x went to about -0.06 V. The CMOS reset switch puts an n+ junction on x, which conducted and took charge off the stored frame. At fd_gain's lower BUF the same falls left x above VSS, so that bench could not show it.

## Fix
OUT is now clamped to VDDH while gated, by a PMOS. The two falls then leave x between about 1.2 and 2.2 V over BUF's whole range, and the junction stays reverse-biased. The static frames decode no event.
