* Fujev operating levels
* reset and transfer lines
.param vrst_level=2.6 vflush_level=1.0
* VTXL at 1.5 V keeps the overflow barrier high enough for a 7 fC full well
* in a 1 ms frame
.param vtxl=1.5 vtxh=2.7
* steady analog lines
.param vsat_level=2.1
* anti-blooming clamp gate on FD
.param vab_level=0
* threshold line: rest, event step, gain hysteresis step
* CREF carries about 3.2 fF more on REF, so 12.4 mV on VTH moves REF 12 mV
.param vth_rest=1.0 dvth=0.0124 dhys=0.0206
* column reference current
.param iref=0.3u
* test pulse step for 25 mV at BUF through the 2.6 fF test capacitor
.param tp_step=0.136
