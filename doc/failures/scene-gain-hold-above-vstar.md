# Scene and model: the gain fell back to S1 inside the hysteresis band

## What was seen
In the run of f713649 (`.ci/run`, clean clone), the scene at tt decoded its last four frames wrong. They dither S1 between 3.4 and 3.6 fC of light while the pixel reads S2, and the gain fell back to S1 in the first of them (an OFF), so the next three gave ON and OFF in S1. In the same run the model bench missed its agreement row: at ff_hot the transistors kept S1 in the frame that was to change to S2 at 1.1 of S1's window (2.75 fC) and differed from the model by 182 mV in the frame after it, and at tt and ss_cold the S2 frames differed by about 5 mV.

## Cause
With VSAT from the column's dark reference, REF is loaded 0.1 to 0.3 V above V*, where the OTA's balance is not the one stored at its auto-zero, so the gain decision sits 10 to 60 mV from the loaded REF (doc/failures/comparator-gain-decision-offset.md). The comparator's second-stage change moved that offset again. The scene's dither levels were set from the middle of the span that fullscale's 1 fC points allow, and the model switches at VSAT itself, so both assume a switch point that the transistors do not have.

## Fix
Not made yet. The gain decision must either compare at the OTA's stored balance (for example by loading REF with S1's level relative to V* rather than an absolute VSAT), or the model must carry the measured offset and the scene's and the model sequence's levels must be set from a finer measurement of the switch and hold points at each corner.
