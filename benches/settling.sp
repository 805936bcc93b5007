* Fujev settling on a loaded column
.include benches/lib/testbed.spice

* Every pixel of the column wakes together, so the bias lines carry the
* whole column's switching. Frames 2 and 4 read a dark frame after a lit one
* and frame 3 a lit one after a dark one, so both directions of each step
* are taken. Frames of 100 us integrate 40 pA for about 3.6 fC, within S1.
.param tframe=100u t0=2u nframes=5

* supplies
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}

* light
* made by scripts/pwl.tcl IPHOT pd 0 2e-6 100e-6 9.5e-6 1e-12 0 0 40 0 40
IPHOT pd 0 PWL(0 0.0 0.0001115 0 0.00011151 0 0.0002115 0 0.00021151 4e-11
+ 0.0003115 4e-11 0.00031151 0 0.0004115 0 0.00041151 4e-11)
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0

XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}

.csparam frame_length={tframe} frame_start={t0}

.tran 20n {t0+nframes*tframe}
.save v(xtb.xpix.xmem.cs1) v(xtb.xpix.buf) v(xtb.vbn) v(xtb.vbp) v(xtb.vcasn)

.control
run

* settling: change over the last 0.5 us before SMP1 opens and before STB_UP
let sf1_worst = -1
let buf_worst = -1
* worst swings of VBN, VBP and VCASN
let swing_worst = vector(3) * 0 - 1
let vbp_store_worst = -1
let measured = 0
let k = 2
while k < 5
  let tf = frame_start + k*frame_length
  let sample_end = tf + 4.9e-6
  let sample_early = tf + 4.4e-6
  let strobe = tf + 20.8e-6
  let strobe_early = tf + 20.3e-6
  let store = tf + 31.9e-6
  let idle = tf - 5e-6
  let wake_end = tf + 36e-6
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  meas tran a find v(xtb.xpix.xmem.cs1) at=$&sample_end
  meas tran b find v(xtb.xpix.xmem.cs1) at=$&sample_early
  meas tran c find v(xtb.xpix.buf) at=$&strobe
  meas tran d find v(xtb.xpix.buf) at=$&strobe_early
  if a > 0 & b > 0 & c > 0 & d > 0
    let measured = measured + 1
    let sf1_worst = max(sf1_worst, abs(a - b) * 1000)
    let buf_worst = max(buf_worst, abs(c - d) * 1000)
  end

  * VBP at the decision against VBP as the amplifier's reset opens
  * V* follows VBP about one for one, and OUT twice that, so a difference
  * between the two instants is an offset of the decision.
  let e = -1
  let f = -1
  meas tran e find v(xtb.vbp) at=$&strobe
  meas tran f find v(xtb.vbp) at=$&store
  if e > 0 & f > 0
    let vbp_store_worst = max(vbp_store_worst, abs(e - f) * 1000)
  end

  * bias lines against their level just before the frame
  let j = 0
  foreach line vbn vbp vcasn
    let rest = -1
    let low = -1
    let high = -1
    meas tran rest find v(xtb.$line) at=$&idle
    meas tran low min v(xtb.$line) from=$&tf to=$&wake_end
    meas tran high max v(xtb.$line) from=$&tf to=$&wake_end
    let swing_worst[j] = max(swing_worst[j], max(abs(rest - low), abs(high - rest)) * 1000)
    let j = j + 1
  end
  let k = k + 1
end

* report only when every frame was measured
if measured = 3 & vbp_store_worst >= 0
  let vbn_worst = swing_worst[0]
  let vbp_worst = swing_worst[1]
  let vcasn_worst = swing_worst[2]
  echo "settling: worst bias line excursions $&vbn_worst, $&vbp_worst and $&vcasn_worst mV (VBN, VBP, VCASN)"
  echo "sf1_settle_mv = $&sf1_worst"
  echo "buf_settle_mv = $&buf_worst"
  echo "vbn_swing_mv = $&vbn_worst"
  echo "vbp_swing_mv = $&vbp_worst"
  echo "vcasn_swing_mv = $&vcasn_worst"
  echo "vbp_store_mv = $&vbp_store_worst"
else
  echo "settling: $&measured of 3 frames measured, no figures"
end
.endc
.end
