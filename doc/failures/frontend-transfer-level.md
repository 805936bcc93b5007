# PD transfer level too high with a short transfer gate

With TX at w=0.6 l=0.6, the PD ended the 2 us transfer at 1.82 V at tt and 1.95 V at ff_hot. In the fullscale run at ff_hot, FD fell to the PD's level at 6 fC, so the transfer at 0 shared charge inside S1's range. S2 also lost charge once FD+CS fell below 1.95 V, and its linear limit was 79 fC.

The short-channel threshold of the nfet_g5v0d10v5 is about 0.15 V lower than at l=2, and the PD settles where the transfer gate's subthreshold current has fallen to about 0.2 nA.

TX is now l=2. The PD ends the transfer at 1.64 V at tt and 1.74 V at ff_hot, S1 transfers completely up to the PD's full well, and S2's linear limit at ff_hot is 100 fC.
