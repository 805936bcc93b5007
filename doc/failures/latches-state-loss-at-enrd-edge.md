# Latches losing their state in the transient

A scratch run of short 40 us frames through the memory, the core and the latches, at tt with the default tolerances, set UP for a -25 mV step at BUF and DN for +25 mV at the right strobes. Both were then cleared at the falling edge of ENRD, with every strobe low. The storage node went from 1.8 V to 0 V in a single 5 ns time step.

The flip is numerical. The state held through the same edge with any one of chgtol=1e-16, reltol=1e-4, trtol=1 or method=gear, and nothing couples ENRD into the latches. The latch nodes hold about 4 fC, under ngspice's default chgtol of 10 fC, so the truncation error check most likely did not reject a step in which Newton settled in the latch's other state.

The fix is a simulator option: the configuration's [spice] options need chgtol=1e-16 (tested) or reltol=1e-4 for every deck that contains the latches. With chgtol=1e-16 the same frames gave the right UP, DN and GAIN at tt, ss_cold and ff_hot.

With chgtol=1e-16 alone, the whole pixel still lost latch states at ss_cold. In test_mode the GAIN latch flipped between one frame's read and the next frame's CPY, and a DN that had been set was cleared, giving two wrong events (and one in frames). The same decks with reltol=1e-4 added decided every frame right at ss_cold, so the configuration now sets both chgtol=1e-16 and reltol=1e-4 for every deck.
