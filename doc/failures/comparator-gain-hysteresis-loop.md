# Gain hysteresis divided by the OTA's loop after the VSAT load

## What was seen
In the run of f713649 the scene at tt gave four wrong events in its last four frames, which dither S1 inside the gain hysteresis while the pixel reads S2: the gain fell back to S1. The model bench missed its agreement row at ff_hot, where the transistors kept S1 at 1.1 of the model's S1 window. A search of the gain decision on the core alone (benches/model/gain.sp, REF loaded from a fixed VSAT of 2.16 V at tt, BUF stepped until each strobe flips) put strobe A's flip at BUF 7.4 mV below VSAT and strobe B's only 5.6 mV above that, where the design meant 20 mV. With VSAT at 2.45 V at ss and 0 C the hysteresis was 6.8 mV, and 5.2 mV at ff and 70 C.

## Cause
While LOAD_N holds REF at VSAT the OTA runs open loop, so its output sits at its gain times BUF's distance from VSAT, and that is what the decision reads. Once the load opens REF floats, and the 4.7 fF from the OTA's output to REF (R27) closes a loop around the OTA of about 0.04 times its gain. Any later move of REF, the hysteresis step from VTH among them, then reaches the decision divided by one plus that loop gain, about 3.6 at tt. The event decisions do not see this, because their REF and the OTA output both start from the stored balance. The OTA's balance at the loaded REF also differs from the one stored at V*, which puts strobe A's flip 7 to 17 mV below VSAT across the corners instead of at VSAT, where the model and the scene's levels had put it.

## Fix
dhys raised from 26.5 mV to 80 mV on VTH, which gives 20.6 mV of hysteresis at BUF at tt, 32.3 mV at ss_cold and 18.0 mV at ff_hot on the extracted core (the model bench's gain runs in the CI runs of e9a00e1 and c6fae78, and the same in signoff sim of d38833a). The OTA's output meets its rail during the step, so the hysteresis is not linear in dhys. The model bench now measures both flips on the core at each corner's VSAT and the model decides the gain with them, and S1's window is taken to strobe A's flip rather than to VSAT. The scene's dither was set from the measured flips at tt. A hysteresis that does not depend on the OTA's loop would need the step carried by the VSAT line itself, with a second load for strobe B, or a gain decision that starts from the stored balance; neither is built.
