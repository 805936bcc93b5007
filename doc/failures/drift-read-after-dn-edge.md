# Drift bench read REF's settling after the later DN edge

## What was seen
In the clean-clone run of 5d9e838, just after VTH's DN step was lengthened to 23.2 us, the drift bench gave 0.138, 0.114 and 0.351 mV of drift at tt, ss_cold and ff_hot against 0.043, 0.033 and 0.241 mV before, and REF's drift rose from 0.49 to 3.29 mV at tt, while the drift that the decision sees stayed at 0.062 mV.

## Cause
The bench read OUT and REF's wake-up level at 23.5 us into the frame, which was 0.76 us after VTH came back from the DN step and became 0.26 us after it. REF, with the OTA's output-to-REF loop, had not settled, and OUT moved with it.

## Fix
The wake-up read moved to 23.9 us, just before SAT at 24 us and 0.7 us after VTH's return. The clean-clone run of c6fae78 gave 0.057, 0.047 and 0.255 mV. make crossings on bd3376d was run before this fix, so its drift figures carry some of REF's settling (0.02 to 0.87 mV, against the 4 mV limit).
