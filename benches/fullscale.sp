* Fujev full scale
.include benches/lib/levels.spice
.include benches/lib/drive.spice
.include benches/lib/photodiode.spice
.include benches/lib/column.spice
.include cells/fujev_core.spice
.include cells/fujev_pixel.spice

* Real 1 ms frames, so the photodiode's dark current is integrated in full.
* The light is on only inside integration, so each point's charge is exactly
* the light current's integral and the dark charge comes on top of it. The
* last frame is dark again, to show any lag after the brightest one.
.param tframe=1m tstart=2u tlight=12u tint=986u
.param q1=0 q2=1f q3=2f q4=3f q5=4f q6=5f q7=6f q8=7f q9=8f q10=9f q11=10f
.param q12=11f q13=12f q14=14f q15=16f q16=30f q17=60f q18=90f q19=115f
.param q20=135f q21=155f q22=175f q23=200f q24=0
.param npoint=24

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VTP tp 0 0
VAB vab 0 {vab_level}

* VSAT is held above every BUF level, so every frame takes S2 and BUF reads
* S2 while STORE is high. S1 is still read while CLR is high. The last frame
* loads REF from vsat_level instead, which gives S1's window to the loaded REF.
.param tlast={tstart+(npoint+1)*tframe}
VSAT vsat 0 PWL(0 {vddh-0.1} {tlast} {vddh-0.1} {tlast+20n} {vsat_level})

* column bias
XCOL vbn vbp vcasn vddh 0 fujev_column

* frame drive
XDRV tx rst rst_n ovf ovf_n vrst enfe enrd smp1 smp2 phi1_n vth sat load_n
+ az azi_n stb_up stb_dn stb_sata stb_satb cpy store clr fujev_drive
+ tframe={tframe} t0={tstart}

* photodiode, and one light pulse in each frame after the first
XPD pd 0 fujev_photodiode iph=0
VLIGHT pd light 0
IL1 light 0 PULSE(0 {q1/tint} {tstart+1*tframe+tlight} 20n 20n {tint-20n} 1)
IL2 light 0 PULSE(0 {q2/tint} {tstart+2*tframe+tlight} 20n 20n {tint-20n} 1)
IL3 light 0 PULSE(0 {q3/tint} {tstart+3*tframe+tlight} 20n 20n {tint-20n} 1)
IL4 light 0 PULSE(0 {q4/tint} {tstart+4*tframe+tlight} 20n 20n {tint-20n} 1)
IL5 light 0 PULSE(0 {q5/tint} {tstart+5*tframe+tlight} 20n 20n {tint-20n} 1)
IL6 light 0 PULSE(0 {q6/tint} {tstart+6*tframe+tlight} 20n 20n {tint-20n} 1)
IL7 light 0 PULSE(0 {q7/tint} {tstart+7*tframe+tlight} 20n 20n {tint-20n} 1)
IL8 light 0 PULSE(0 {q8/tint} {tstart+8*tframe+tlight} 20n 20n {tint-20n} 1)
IL9 light 0 PULSE(0 {q9/tint} {tstart+9*tframe+tlight} 20n 20n {tint-20n} 1)
IL10 light 0 PULSE(0 {q10/tint} {tstart+10*tframe+tlight} 20n 20n {tint-20n} 1)
IL11 light 0 PULSE(0 {q11/tint} {tstart+11*tframe+tlight} 20n 20n {tint-20n} 1)
IL12 light 0 PULSE(0 {q12/tint} {tstart+12*tframe+tlight} 20n 20n {tint-20n} 1)
IL13 light 0 PULSE(0 {q13/tint} {tstart+13*tframe+tlight} 20n 20n {tint-20n} 1)
IL14 light 0 PULSE(0 {q14/tint} {tstart+14*tframe+tlight} 20n 20n {tint-20n} 1)
IL15 light 0 PULSE(0 {q15/tint} {tstart+15*tframe+tlight} 20n 20n {tint-20n} 1)
IL16 light 0 PULSE(0 {q16/tint} {tstart+16*tframe+tlight} 20n 20n {tint-20n} 1)
IL17 light 0 PULSE(0 {q17/tint} {tstart+17*tframe+tlight} 20n 20n {tint-20n} 1)
IL18 light 0 PULSE(0 {q18/tint} {tstart+18*tframe+tlight} 20n 20n {tint-20n} 1)
IL19 light 0 PULSE(0 {q19/tint} {tstart+19*tframe+tlight} 20n 20n {tint-20n} 1)
IL20 light 0 PULSE(0 {q20/tint} {tstart+20*tframe+tlight} 20n 20n {tint-20n} 1)
IL21 light 0 PULSE(0 {q21/tint} {tstart+21*tframe+tlight} 20n 20n {tint-20n} 1)
IL22 light 0 PULSE(0 {q22/tint} {tstart+22*tframe+tlight} 20n 20n {tint-20n} 1)
IL23 light 0 PULSE(0 {q23/tint} {tstart+23*tframe+tlight} 20n 20n {tint-20n} 1)
IL24 light 0 PULSE(0 {q24/tint} {tstart+24*tframe+tlight} 20n 20n {tint-20n} 1)

* pixel
XPIX pd tx rst rst_n ovf ovf_n tp vrst vab smp1 smp2 enfe enrd phi1_n vsat vth sat
+ load_n az azi_n stb_up stb_dn stb_sata stb_satb cpy store clr
+ up dn gain gain_prev vbn vbp vcasn vddh vdd 0 fujev_pixel

* frame constants for the control block
.csparam frame_length={tframe} frame_start={tstart} point_count={npoint}
.csparam vsat_nominal={vsat_level}

* The step is capped at 0.2 us, which reads BUF within 0.5 mV of a 0.05 us
* cap at ff_hot. A 1 us cap ran only 10% faster and left BUF 10 mV off.
.tran 10n {tlast+36u} 0 0.2u
.save v(xpix.buf) v(xpix.sel2) i(vlight) v(xpix.xfe.fd) v(vdd)
+ v(xpix.xcore.xcmp_ref)

.control
run
let nq = point_count
let last = nq - 1
let charge = vector(nq)
let s1 = vector(nq)
let s2 = vector(nq)
let fd = vector(nq)
let failed = 0

* read S1 late in CLR and S2 late in STORE, one frame after each light pulse
let j = 0
while j < nq
  let tlit = frame_start + (j + 1) * frame_length
  let tread = tlit + frame_length
  let ts1 = tread + 28.4u
  let ts2 = tread + 34.3u
  let tfd = tread + 4.8u
  let qlit = -1
  let vs1 = -1
  let vs2 = -1
  let sel = -1
  let vfd = -1
  meas tran qlit integ i(vlight) from=$&tlit to=$&tread
  meas tran vs1 find v(xpix.buf) at=$&ts1
  meas tran vs2 find v(xpix.buf) at=$&ts2
  meas tran sel find v(xpix.sel2) at=$&ts2
  meas tran vfd find v(xpix.xfe.fd) at=$&tfd
  if vs1 < 0 or vs2 < 0 or vfd < 0 or qlit < -1e-18
    echo "point $&j: a measure failed"
    let failed = 1
  end
  if sel < v(vdd)[0] / 2 and j < last
    echo "point $&j: S2 was not selected at the S2 read"
    let failed = 1
  end
  let charge[j] = qlit
  let s1[j] = vs1
  let s2[j] = vs2
  let fd[j] = vfd
  let j = j + 1
end

* read REF after it is loaded from vsat_level in the last frame
let tref = frame_start + (nq + 1) * frame_length + 25.9u
let vref = -1
meas tran vref find v(xpix.xcore.xcmp_ref) at=$&tref
if vref < 0
  echo "the loaded REF could not be read"
  let failed = 1
end

* report each point
let j = 0
while j < nq
  let qf = charge[j] * 1e15
  let v1 = s1[j]
  let v2 = s2[j]
  if j < last
    echo "point $&j: $&qf fC, S1 $&v1 V, S2 $&v2 V"
  else
    echo "point $&j: $&qf fC, S1 $&v1 V, S2 not read"
  end
  let j = j + 1
end
echo "loaded REF $&vref V"

* fit S2's straight line by least squares up to 60 fC
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let j = 0
while j < last
  if charge[j] < 60.5f
    let n = n + 1
    let sx = sx + charge[j]
    let sy = sy + s2[j]
    let sxx = sxx + charge[j] * charge[j]
    let sxy = sxy + charge[j] * s2[j]
  end
  let j = j + 1
end
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let offset = (sy - slope * sx) / n

* find S2's linear limit, the charge where S2 leaves its line by 2% of its swing
let s2full = -1
let prevdev = 0
let prevq = 0
let j = 0
while j < last
  let line = offset + slope * charge[j]
  let dev = abs((s2[j] - line) / (slope * charge[j] + 1e-30))
  if charge[j] > 60.5f and dev > 0.02 and s2full < 0
    let s2full = prevq + (charge[j] - prevq) * (0.02 - prevdev) / (dev - prevdev)
  end
  let prevdev = dev
  let prevq = charge[j]
  let j = j + 1
end

* find S1's linear limit, the last charge up to which S1's slope between
* neighbouring points stays within 10% of its slope in darkness, where
* the photodiode's full well or FD's window has not yet bent it
let slope1 = (s1[0] - s1[1]) / (charge[1] - charge[0])
let s1linear = -1
let j = 2
while j < last
  let local = (s1[j-1] - s1[j]) / (charge[j] - charge[j-1])
  if local < 0.9 * slope1 and s1linear < 0
    let s1linear = charge[j-1]
  end
  let j = j + 1
end

* find the charges that bring S1 down to VSAT and to the loaded REF
let s1full = -1
let s1window = -1
let j = 1
while j < last
  if s1[j] < vsat_nominal and s1[j-1] >= vsat_nominal and s1full < 0
    let s1full = charge[j-1] + (charge[j] - charge[j-1]) * (s1[j-1] - vsat_nominal) / (s1[j-1] - s1[j])
  end
  if s1[j] < vref and s1[j-1] >= vref and s1window < 0
    let s1window = charge[j-1] + (charge[j] - charge[j-1]) * (s1[j-1] - vref) / (s1[j-1] - s1[j])
  end
  let j = j + 1
end

* take S2's worst deviation up to 16 fC, in percent of its swing at 16 fC
let worst = 0
let j = 0
while j < last
  if charge[j] < 16.5f
    let dev = abs(s2[j] - offset - slope * charge[j])
    if dev > worst
      let worst = dev
    end
  end
  let j = j + 1
end
let linearity = 100 * worst / abs(slope * 16f)

* check the sweep and report
if s1[0] < vsat_nominal
  echo "S1 is below VSAT in darkness"
  let failed = 1
end
if s2full < 0
  echo "S2 stayed within 2% of its line over the whole sweep"
  let failed = 1
end
if s1full < 0 or s1window < 0
  echo "S1 never crossed VSAT or the loaded REF"
  let failed = 1
end
if s1linear < 0
  echo "S1 kept its slope over the whole sweep"
  let failed = 1
end
if s1linear <= s1window
  echo "S1 bends before it reaches the loaded REF"
  let failed = 1
end
if failed = 0
  let ratio = s2full / s1full
  let s1fc = s1full * 1e15
  let s2fc = s2full * 1e15
  let windowfc = s1window * 1e15
  let linearfc = s1linear * 1e15
  let s1gain = slope1 * 1e-15 * 1000
  let s2gain = -slope * 1e-15 * 1000
  let dark1 = s1[0]
  let dark2 = s2[0]
  let fdcap = (charge[2] - charge[0]) / (fd[0] - fd[2]) * 1e15
  let lag = (s1[last] - s1[0]) * 1000
  echo "ratio = $&ratio"
  echo "s1_fc = $&s1fc"
  echo "s2_fc = $&s2fc"
  echo "s1_window_fc = $&windowfc"
  echo "s1_linear_fc = $&linearfc"
  echo "s2_linearity_pct = $&linearity"
  echo "s1_gain_mv_per_fc = $&s1gain"
  echo "s2_gain_mv_per_fc = $&s2gain"
  echo "s1_dark_v = $&dark1"
  echo "s2_dark_v = $&dark2"
  echo "fd_cap_ff = $&fdcap"
  echo "s1_lag_mv = $&lag"
end
.endc
.end
