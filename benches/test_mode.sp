* Fujev test mode, test pulse in darkness
.include benches/lib/testbed.spice

* The transfer at the frame start is left out, and TP steps at 2.5 us with
* OVF off, so the pulse lands on FD alone. Levels 0, 0, +a, 0, 0 give the
* decided differences +25, -25 and 0 mV at BUF after two discarded frames.
.param tframe=100u t0=2u nframes=5

* supplies
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}

* darkness
XPD pd 0 fujev_photodiode iph=0

* test pulse in frame 2 only, back to rest while RST is on
VTPS tps 0 PULSE(0 {tp_step} {t0+2*tframe+2.5u} 20n 20n 7.5u)
RTP tps tp 1k

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}
+ transfer=0

* frame constants for the readout
.csparam frame_length={tframe} frame_start={t0} frame_count={nframes}

* The step is capped at 0.2 us, which moved the BUF steps at tt by about
* 0.1 mV against a 20 ns cap, in about half the time.
.tran 20n {t0+nframes*tframe} 0 0.2u
.save v(up) v(dn) v(gain) v(gain_prev) v(vdd) v(xtb.xpix.buf) v(xtb.xpix.out)
+ v(xtb.xpix.xcore.xcmp_ref) v(xtb.enrd) v(xtb.stb_dn)

.control
run

* OFF, ON, none, each with both gains at S1
compose expect values 0 0 (-1) 1 0
compose expectgain values (-1) (-1) 0 0 0
.endc
.include benches/lib/readout.spice

.control
* report the BUF steps that the test pulse made
let step1 = (bufdecide[2] - bufstore[1]) * 1000
let step2 = (bufdecide[3] - bufstore[2]) * 1000
let step3 = (bufdecide[4] - bufstore[3]) * 1000
echo "step_off_mv = $&step1"
echo "step_on_mv = $&step2"
echo "step_zero_mv = $&step3"

* time from enable to the last strobe of the first decided frame
let tenable = frame_start + 2*frame_length
meas tran tdecided when v(xtb.stb_dn)=0.9 fall=1 from=$&tenable
meas tran tenabled when v(xtb.enrd)=1.65 rise=1 from=$&tenable
let decide_us = (tdecided - tenabled) * 1e6
echo "decide_us = $&decide_us"
.endc
.end
