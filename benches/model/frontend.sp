* Fujev model block run, front end and memory in short frames

* Frames of 60 us with the light on for 46 us inside each integration, so
* each point's charge is the light current's integral. The memory selection
* is driven rather than latched, so S1 is read at 28.4 us and S2 at 34.3 us
* whatever the comparator decides. Frame 5 steps TP at 2.5 us in darkness.
.param tframe=60u t0=2u tlight=12u tint=46u nframe=12 tpframe=5
.param q2=2f q3=4f q4=6f q6=40f q7=70f q8=100f q9=130f q10=160f q11=200f

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VAB vab 0 {vab_level}
VSAT vsat_src 0 {vsat_column}
RSAT vsat_src vsat 1k
VTPS tps 0 PULSE(0 {tp_step} {t0+tpframe*tframe+2.5u} 20n 20n 7.5u)
RTP tps tp 1k

* column bias and frame drive
XCOL vbn vbp vcasn vddh 0 fujev_column
XDRV tx rst ovf vrst enfe enrd smp1 smp2 phi1_n vth sat load_n
+ az azi_n stb_up stb_dn stb_sata stb_satb cpy store clr fujev_drive
+ tframe={tframe} t0={t0}

* photodiode, with the light of each point in the frame before its read
XPD pd 0 fujev_photodiode iph=0
VLIGHT pd light 0
IL2 light 0 PULSE(0 {q2/tint} {t0+1*tframe+tlight} 20n 20n {tint-20n} 1)
IL3 light 0 PULSE(0 {q3/tint} {t0+2*tframe+tlight} 20n 20n {tint-20n} 1)
IL4 light 0 PULSE(0 {q4/tint} {t0+3*tframe+tlight} 20n 20n {tint-20n} 1)
IL6 light 0 PULSE(0 {q6/tint} {t0+5*tframe+tlight} 20n 20n {tint-20n} 1)
IL7 light 0 PULSE(0 {q7/tint} {t0+6*tframe+tlight} 20n 20n {tint-20n} 1)
IL8 light 0 PULSE(0 {q8/tint} {t0+7*tframe+tlight} 20n 20n {tint-20n} 1)
IL9 light 0 PULSE(0 {q9/tint} {t0+8*tframe+tlight} 20n 20n {tint-20n} 1)
IL10 light 0 PULSE(0 {q10/tint} {t0+9*tframe+tlight} 20n 20n {tint-20n} 1)
IL11 light 0 PULSE(0 {q11/tint} {t0+10*tframe+tlight} 20n 20n {tint-20n} 1)

* front end, memory and core as in the pixel, with the memory selection
* driven: S1 until 30 us, then S2 to the end of the read
XFE pd tx rst ovf tp enfe vrst vab vbn sf1out vddh vdd 0 fujev_frontend
XMEM sf1out smp1 smp2 sel1 sel2 enrd vbp buf vddh 0 fujev_memory
XCORE buf out phi1_n enrd vbn vbp vcasn vsat vth sat load_n az
+ azi_n cmp vddh vdd 0 fujev_core
VSEL1 sel1_src 0 PULSE({vdd} 0 {t0+30u} 20n 20n 6u {tframe})
RSEL1 sel1_src sel1 1k
VSEL2 sel2_src 0 PULSE(0 {vdd} {t0+30u} 20n 20n 6u {tframe})
RSEL2 sel2_src sel2 1k
CWSF1 sf1out 0 4f
CWBUF buf 0 7f
CCMP cmp 0 5f

.csparam frame_length={tframe} frame_start={t0} frame_count={nframe} pulse_frame={tpframe}
.tran 10n {t0+(nframe-1)*tframe+36u} 0 0.1u
.save v(buf) v(xfe.fd) v(xmem.cs1) v(pd) i(vlight)

.control
set num_threads=1
run

* read each frame: FD after the transfer, S1 at the decision and late in
* CLR, the memory, S2 late in STORE, and the light of the frame before
let k = 1
while k < frame_count
  let tk = frame_start + k * frame_length
  let tprev = tk - frame_length
  let fd = -1
  let s1decide = -1
  let s1 = -1
  let mem1 = -1
  let s2 = -1
  let charge = -1
  meas tran fd find v(xfe.fd) at=$&tk+4.8u
  meas tran s1decide find v(buf) at=$&tk+19.95u
  meas tran s1 find v(buf) at=$&tk+28.4u
  meas tran mem1 find v(xmem.cs1) at=$&tk+28.4u
  meas tran s2 find v(buf) at=$&tk+34.3u
  meas tran charge integ i(vlight) from=$&tprev to=$&tk
  let tp = 0
  if k = pulse_frame
    let tp = 1
  end
  let tint = frame_length - 10.6u
  echo "model_read frame $&k charge $&charge integration $&tint tp $&tp fd $&fd s1 $&s1 mem1 $&mem1 s2 $&s2 s1decide $&s1decide"
  let k = k + 1
end

* photodiode slope under the light of frame 1
let t1 = frame_start + frame_length
let pd_early = -1
let pd_late = -1
meas tran pd_early find v(pd) at=$&t1+20u
meas tran pd_late find v(pd) at=$&t1+50u
let current = 2f / 46u
echo "model_read photodiode 1 current $&current early $&pd_early late $&pd_late span 30e-6"
.endc
.end
