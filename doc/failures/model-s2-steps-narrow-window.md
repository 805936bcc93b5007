# Model: S2 steps below the threshold with the reference's VSAT

## What was seen
With VSAT taken from the column's dark reference, the model bench found S1's window at 3.53 fC of light at tt and 2.50 fC at ff_hot, against 7 fC or more with VSAT at 1.93 V. The light sequence set its S2 frames at 2.5 and 1.5 windows, so its S2 steps shrank with the window. At ff_hot the step from 2.75 to 6.26 fC in S2 gave OUT - REF of 1.63 mV on the pixel with the extracted core (2.52 mV on the model), under the 12 mV threshold, and the sequence had no ON in S2 (build/sim-model-ff_hot). At tt the same frame gave 16.1 mV, and the model missed it by 1.23 mV, the worst frame of that run (build/sim-model-tt).

## Cause
S2's gain is about a ninth of S1's, so a step of one window moves BUF by only 30 to 37 mV in S2. For a rising OUT, OUT - REF just before the threshold step sat 21 to 23 mV below the BUF step at tt and 28 to 37 mV below it at ff_hot in these runs, because REF carries the comparator's kick. A step of 3.5 fC in S2 is then at or below the threshold.

## Fix
The S2 frames are set at 5 and 3 windows (12.5 and 7.5 fC at ff_hot, 17.7 and 10.6 fC at tt). At ff_hot the S2 ON and OFF then gave 44.1 and -50.3 mV on the pixel, with the model within 2.12 mV (build/sim-model-ff_hot-s2). At tt they gave 80.5 and -53.7 mV, and the worst frame of the run differed by 0.60 mV (build/sim-model-tt-s2). The model's S2 gain still comes from the bright block run at 1.1 windows, so the larger S2 steps are extrapolated from a point near S2's dark level, and that frame is now the worst one.
