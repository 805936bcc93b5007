* Fujev frames, short sequence at every corner
.include benches/lib/testbed.spice

* Frames of 100 us integrate for 89.4 us, so the light levels below are about
* eleven times those of a 1 ms frame for the same charge.
.param tframe=100u t0=2u nframes=10

* Drop VDDH by 7 mV between the stores of frames 2 and 3 and restore it
* between frames 3 and 4, with nothing moving, as a processor waking up would.
.param tdrop={t0+2*tframe+50u} trestore={t0+3*tframe+50u}
VDDH vddh 0 PWL(0 {vddh} {tdrop} {vddh} {tdrop+1u} {vddh-0.007} {trestore} {vddh-0.007}
+ {trestore+1u} {vddh})
VDD vdd 0 {vdd}

* light, one level per integration in pA
* made by scripts/pwl.tcl IPHOT pd 0 2e-6 100e-6 9.5e-6 1e-12 0 0 0 0 20 10 200 200 20
IPHOT pd 0 PWL(0 0.0 0.0001115 0 0.00011151 0 0.0002115 0 0.00021151 0 
+ 0.0003115 0 0.00031151 0 0.0004115 0 0.00041151 2e-11 0.0005115 2e-11 
+ 0.00051151 1e-11 0.0006115 1e-11 0.00061151 2e-10 0.0007115 2e-10 
+ 0.00071151 2e-10 0.0008115 2e-10 0.00081151 2e-11)
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}

* frame constants for the readout
.csparam frame_length={tframe} frame_start={t0} frame_count={nframes}

.tran 20n {t0+nframes*tframe}
.save v(up) v(dn) v(gain) v(gain_prev) v(vdd) v(xtb.xpix.buf) v(xtb.xpix.out)
+ v(xtb.xpix.xcore.xcmp.ref)

.control
run

* static across the supply step, then S1 up and down, to S2 and back
compose expect values 0 0 0 0 0 1 (-1) 1 0 (-1)
compose expectgain values (-1) (-1) 0 0 0 0 0 (-1) 1 (-1)
.endc
.include benches/lib/readout.spice
.end
