# Testbed: VDDH step moved every bias current

## What was seen
In the frames bench, a 7 mV drop of VDDH between two static frames moved OUT by about 7 mV against REF at every corner (from -2.5 to +4.0 mV at tt, and to -11.1 mV at ff_hot once VDDH was restored, 0.9 mV from the OFF threshold). No event fired, but the steady VAMP line for the amplifier seemed to have removed none of the supply sensitivity.

## Cause
The testbed fed the reference mirror's master diode from its own fixed source, so that the power bench leaves it out, while the mirror output ran from VDDH. A step of VDDH then changed the output device's gate drive by 7 mV, about 20% of the 0.3 uA reference, and every sink and source in the pixel followed it. V* moved with the amplifier's current, not with VDDH.

## Fix
The master's supply now follows VDDH through its own controlled source, as both devices would share VDDH on the chip. The same frames then moved OUT against REF by 0.2 mV (tt) and 0.4 mV (ff_hot) across either step.
