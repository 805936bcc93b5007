* Fujev frames, short sequence at every corner
.include benches/lib/testbed.spice

* Real 1 ms frames, so the photodiode's dark current is integrated in full
* (about 2.8 fC a frame at 70 C).
.param tframe=1m t0=2u nframes=16

* Drop VDDH by 7 mV between the stores of frames 2 and 3 and restore it
* between frames 3 and 4, with nothing moving, as a processor waking up would.
.param tdrop={t0+2*tframe+50u} trestore={t0+3*tframe+50u}
VDDH vddh 0 PWL(0 {vddh} {tdrop} {vddh} {tdrop+1u} {vddh-0.007} {trestore} {vddh-0.007}
+ {trestore+1u} {vddh})
VDD vdd 0 {vdd}

* Light, one level for each integration, switched while the reset is on.
* S1 steps of 2 fC and 0.9 fC, to S2 at 20 fC and a step of about 1 fC in
* S2 right after the change (BUF about -8 mV at tt, below the threshold),
* back to S1 and a step of about 0.12 fC in S1 right after that change (BUF
* about -8 mV at tt), to S2 again and a step of about -1 fC in S2 (BUF about
* +8 mV at tt), then two frames at about 260 fC, twice the full scale of S2,
* and a drop to 60 fC. The steps at BUF follow each gain's conversion: about
* 6 mV at ss_cold and 9 to 10 mV at ff_hot.
.param tsw=9.5u
IPHOT pd 0 PWL(0 0 {t0+4*tframe+tsw} 0 {t0+4*tframe+tsw+10n} 2p
+ {t0+5*tframe+tsw} 2p {t0+5*tframe+tsw+10n} 1.1p {t0+6*tframe+tsw} 1.1p
+ {t0+6*tframe+tsw+10n} 20p {t0+7*tframe+tsw} 20p {t0+7*tframe+tsw+10n} 21.05p
+ {t0+8*tframe+tsw} 21.05p {t0+8*tframe+tsw+10n} 1.1p
+ {t0+9*tframe+tsw} 1.1p {t0+9*tframe+tsw+10n} 1.22p
+ {t0+10*tframe+tsw} 1.22p {t0+10*tframe+tsw+10n} 20p
+ {t0+11*tframe+tsw} 20p {t0+11*tframe+tsw+10n} 18.95p
+ {t0+12*tframe+tsw} 18.95p {t0+12*tframe+tsw+10n} 260p
+ {t0+14*tframe+tsw} 260p {t0+14*tframe+tsw+10n} 60p
+ {t0+15*tframe+tsw} 60p {t0+15*tframe+tsw+10n} 0)
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}

* frame constants for the readout
.csparam frame_length={tframe} frame_start={t0} frame_count={nframes}

* Gear integration, with the step capped at 1 us. Trapezoidal steps left BUF
* 10 mV off at ff_hot under a 1 us cap, and at 0.2 us flipped the GAIN_PREV
* latch at ss_cold between two steps with nothing driving it. Gear at 1 us
* decided every frame right at every corner with the decided and stored BUF
* of each static frame within 0.05 mV, in about half the time of
* trapezoidal steps under a 0.1 us cap.
.options method=gear
.tran 20n {t0+nframes*tframe} 0 1u
.save v(up) v(dn) v(gain) v(gain_prev) v(vdd) v(xtb.xpix.buf) v(xtb.xpix.out)
+ v(xtb.xpix.xcore.xcmp_ref)

.control
run

* static across the supply step, S1 up and down, to S2 with a step below
* the threshold, back to S1 with one, to S2 with one of the other sign, then
* the saturated pair and the drop after it
compose expect values 0 0 0 0 0 1 (-1) 1 0 (-1) 0 1 0 1 0 (-1)
compose expectgain values (-1) (-1) 0 0 0 0 0 (-1) 1 (-1) 0 (-1) 1 1 1 1
.endc
.include benches/lib/readout.spice
.end
