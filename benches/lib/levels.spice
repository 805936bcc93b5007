* Fujev operating levels
* reset and transfer lines
.param vrst_level=2.6 vflush_level=1.0
* VTXL at 0.9 V holds about 10 fC in the photodiode for a 1 ms frame, which
* leaves room for the 2.8 fC of dark charge at 70 C. VTXH at 2.4 V keeps the
* transfer level near 1.3 to 1.5 V, so FD's window stays above the full well.
.param vtxl=0.9 vtxh=2.4
* steady analog lines
* The column's dark reference makes VSAT (cells/fujev_vsat.spice). STEP takes
* 2.6 fF times vsat_step off its FD, which puts S1's switch point 2 to 4 fC
* of light above the frame's dark charge. Benches that drive the core alone
* hold VSAT at vsat_level, near V* at tt.
.param vsat_step=1.3
.param vsat_level=1.93
* anti-blooming clamp gate on FD
* The clamp holds a saturated FD near 0.93 V (ss_cold) to 1.14 V (ff_hot).
* Higher, it would catch FD's dip during S1's read near S2's full scale and
* add charge that S2 then misses.
.param vab_level=1.8
* threshold line: rest, event step, gain hysteresis step
* REF carries its wiring and the 4.7 fF from the OTA output beside CREF in the
* drawn core, so VTH moves REF by about 0.754 of its step, and 15.9 mV gives
* the 12 mV event threshold. The gain decision starts from REF loaded from
* VSAT with the OTA's output wherever S1's distance from VSAT put it, and the
* 4.7 fF then divides any later move of REF by one plus the OTA's loop gain,
* so 26.5 mV gave only 5 to 7 mV of hysteresis at BUF. 80 mV gives about
* 20 mV at tt (benches/model/gain.sp); the OTA's output reaches its rail
* during the step, so the hysteresis is not linear in dhys and moves with
* the corner.
.param vth_rest=1.0 dvth=0.0159 dhys=0.080
* column reference current
.param iref=0.3u
* test pulse step for 25 mV at BUF through the 2.6 fF test capacitor
.param tp_step=0.136
