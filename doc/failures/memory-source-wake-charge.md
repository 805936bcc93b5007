# Memory: buffer source moved VBP at every wake-up

## What was seen
With the buffer source gated by a series PMOS in its source and the column's other 239 pixels loading the bias lines, test_mode at tt read BUF 2.5 mV lower at the decision (5.6 us after ENRD) than at the store (16.5 us after ENRD) for the same stored sample. Moving the switch to the drain reversed the error to +4.4 mV, and the zero step read +4.3 mV. VBP was still 25 mV from its final level 2 us after ENRD.

## Cause
Every pixel's source changes its channel charge when it wakes, and the column line carries the sum. With the switch in the source, the gated source is cut off, and its channel forms again at wake-up (about 1.9 fC at tt). With the switch in the drain, the gated source rests in triode, and only the step from triode to saturation is left (about 0.9 fC of the other sign). The line recovers through its 0.3 uA master over several microseconds, and BUF follows the source current.

## Fix
The switch stays in the drain, and a PMOS dummy on VBP with its source and drain on ENRD (w=0.42 l=1.8) forms its channel as the source leaves triode. In a testbench of one memory on an ideal VBP, the charge drawn at wake-up is 0.06 fC (tt), -0.01 fC (ff_hot) and 0.08 fC (ss_cold), against 0.8 to 1.1 fC without the dummy. The SF1 sink got the same treatment on VBN (an NMOS dummy on ENFE, w=1 l=1.35), which left 0.00, 0.14 and -0.13 fC from 3.0 to 3.4 fC. test_mode at tt then read a zero step of 0.66 mV.
