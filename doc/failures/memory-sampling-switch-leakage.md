# Memory: sampling switches leaking from the parked SF1 output

## What was seen
In a testbench of one sampling switch at ff_hot (w=0.42 l=0.5, gate at VSS, SF1OUT side at VDDH), the switch passed 127 pA into the memory node with that node at VSS, 16 pA at 0.1 V and 2 pA at 0.2 V. A saturated pixel leaves CS1 and CS2 near VSS, so 127 pA moves the stored level by 14 mV between the decision and the store, which is enough to decide a static saturated pixel as an event.

## Cause
SF1OUT is parked at VDDH while the follower is gated, so each sampling switch holds over 3.5 V across a short channel with its gate at VSS. With its source at VSS there is no body effect, and the subthreshold current at 70 C is large.

## Fix
The sampling switches are now l=1, which leaks 5.3 pA at VSS and 0.5 pA at 0.1 V in the same testbench. The anti-blooming clamp on FD also keeps a saturated SF1OUT, and so the memory, above VSS at ff_hot, where the leakage is highest.
