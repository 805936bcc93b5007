* Fujev scene, long frame sequence
.include benches/lib/testbed.spice

* Frames of 100 us integrate for 89.4 us, so the light levels below are about
* eleven times those of a 1 ms frame for the same charge.
.param tframe=100u t0=2u nframes=19

* supplies
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}

* light, one level per integration in pA (at tt the gain decision's strobe A
* flips near 41.5 pA and strobe B near 38.1 pA, from the model bench's
* measured flips, S1's window and its conversion gain)
* made by scripts/pwl.tcl IPHOT pd 0 2e-6 100e-6 9.5e-6 1e-12 0 0 20 20 10 200 200 500 300 25 22 30 27 50 39.0 40.6 39.0 40.6
IPHOT pd 0 PWL(0 0.0 0.0001115 0 0.00011151 0 0.0002115 0 0.00021151 2e-11 
+ 0.0003115 2e-11 0.00031151 2e-11 0.0004115 2e-11 0.00041151 1e-11 
+ 0.0005115 1e-11 0.00051151 2e-10 0.0006115 2e-10 0.00061151 2e-10 
+ 0.0007115 2e-10 0.00071151 5e-10 0.0008115 5e-10 0.00081151 3e-10 
+ 0.0009115 3e-10 0.00091151 2.5e-11 0.0010115 2.5e-11 0.00101151 2.2e-11 
+ 0.0011115 2.2e-11 0.00111151 3e-11 0.0012115 3e-11 0.00121151 2.7e-11 
+ 0.0013115 2.7e-11 0.00131151 5e-11 0.0014115 5e-11 0.00141151 3.9e-11 
+ 0.0015115 3.9e-11 0.00151151 4.06e-11 0.0016115 4.06e-11 0.00161151 3.9e-11 
+ 0.0017115 3.9e-11 0.00171151 4.06e-11)
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}

* frame constants for the readout
.csparam frame_length={tframe} frame_start={t0} frame_count={nframes}

* The step is capped at 0.2 us, which gave the same events at tt as a 20 ns
* cap in two thirds of the time.
.tran 20n {t0+nframes*tframe} 0 0.2u
.save v(up) v(dn) v(gain) v(gain_prev) v(vdd) v(xtb.xpix.buf)
+ v(xtb.xpix.out) v(xtb.xpix.xcore.xcmp_ref)

.control
run

* Expected event of each frame: 1 on, -1 off, 0 none. After the S1 and S2
* steps, a bright S1 frame is followed by a small OFF step of about 18 mV,
* and the last four frames dither S1 about 5 mV either side of the middle of
* the gain decision's 20 mV span while the pixel reads S2, which the gain
* hysteresis must hold without events.
compose expect values 0 0 0 1 0 (-1) 1 0 1 (-1) (-1) (-1) 1 (-1) 1 0 0 0 0
let expectgain = expect * 0 - 1
.endc
.include benches/lib/readout.spice
.end
