# Memory read that depended on the last frame

In the fullscale run at tt on the whole pixel, S2 at 11 fC read 12 mV too high at BUF, and S2's worst deviation through the S1 window was 7.9%. Both memory nodes had moved up by the same amount in that frame only.

While ENRD was low, BUF floated. The core pulled it anywhere from 0 V to about 1 V, depending on the previous frame's selection and levels. The input devices' gate charge depends on BUF, so the BUF level at the moment a sampling switch opened was coupled into CS1 and CS2.

BUF is now held at VSS by an NMOS while ENRD is low, so every sample sees the same BUF. S2's worst deviation is now 0.7% at tt. Note that X in the subtraction amplifier then moves down by about BUF's swing while the core is gated, which is safe only because X has no n+ junction.
