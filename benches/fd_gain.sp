* Frame-difference gain
.include benches/lib/levels.spice
.include benches/lib/column.spice
.include benches/lib/drive.spice
.include cells/fujev_core.spice

* Shorten the frames to 40 us. The sequence inside each frame is unchanged.
.param tframe=40u t0=2u base=0.9

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSAT vsat_src 0 {vsat_level}
RSAT vsat_src vsat 1k

* frame sequence
XDRV tx rst rst_n ovf ovf_n vrst enfe enrd smp1 smp2 phi1_n vth sat sat_n
+ load_n az az_n azi_n stb_up stb_dn stb_sata stb_satb cpy store clr
+ fujev_drive tframe={tframe} t0={t0}

* column bias
XCOL vbn vbp vcasn vddh 0 fujev_column

* Step SF1OUT at each frame start, ahead of SMP1. Frames 0 to 2 hold the
* base level (frame 2 gives the zero step), then every step of +d is
* followed by a return to base, which gives -d.
VSF sf_src 0 PWL(0 {base}
+ {t0+3*tframe} {base} {t0+3*tframe+20n} {base+0.02}
+ {t0+4*tframe} {base+0.02} {t0+4*tframe+20n} {base}
+ {t0+5*tframe} {base} {t0+5*tframe+20n} {base+0.04}
+ {t0+6*tframe} {base+0.04} {t0+6*tframe+20n} {base}
+ {t0+7*tframe} {base} {t0+7*tframe+20n} {base+0.06}
+ {t0+8*tframe} {base+0.06} {t0+8*tframe+20n} {base}
+ {t0+9*tframe} {base} {t0+9*tframe+20n} {base+0.08}
+ {t0+10*tframe} {base+0.08} {t0+10*tframe+20n} {base}
+ {t0+11*tframe} {base} {t0+11*tframe+20n} {base+0.1}
+ {t0+12*tframe} {base+0.1} {t0+12*tframe+20n} {base})
RSF sf_src sf1out 1k

* memory reads S1 throughout
VSEL1 sel1_src 0 {vdd}
RSEL1 sel1_src sel1 1k
VSEL2 sel2_src 0 0
RSEL2 sel2_src sel2 1k
XMEM sf1out smp1 smp2 sel1 sel2 enrd vbp buf vddh 0 fujev_memory

* core, with the latch input as load on CMP
XCORE buf out phi1_n enrd vbn vbp vcasn vsat vth sat sat_n load_n az az_n
+ azi_n cmp vddh vdd 0 fujev_core
CCMP cmp 0 2f

.tran 20n {t0+13*tframe}

.control
set noaskquit
save v(out) v(buf)
run

* Pair the stored frame, just after reset, with the next frame's
* difference at the decision time.
let nstep = 11
let dbuf = vector(nstep)
let dout = vector(nstep)
let tframe = 40e-6
let k = 0
let bad = 0
while k < nstep
  let tstore = 2e-6 + (k + 1) * tframe + 34.5e-6
  let tread = 2e-6 + (k + 2) * tframe + 20.6e-6
  let ostore = 0
  let bstore = 0
  let oread = 0
  let bread = 0
  meas tran ostore find v(out) at=$&tstore
  meas tran bstore find v(buf) at=$&tstore
  meas tran oread find v(out) at=$&tread
  meas tran bread find v(buf) at=$&tread
  if ostore = 0 | oread = 0 | bstore = 0 | bread = 0
    let bad = bad + 1
  end
  let dbuf[k] = bread - bstore
  let dout[k] = oread - ostore
  let dbuf_mv = dbuf[k] * 1e3
  let dout_mv = dout[k] * 1e3
  echo "fd_gain: frame step $&dbuf_mv mV at BUF, $&dout_mv mV at OUT"
  let k = k + 1
end

* OUT with the reset closed, in the last frame
let vstar = 0
let treset = 2e-6 + 12 * tframe + 31.5e-6
meas tran vstar find v(out) at=$&treset

* least-squares slopes of the whole sweep and of each half
let wall = dbuf * 0 + 1
let wneg = dbuf le 1e-3
let wpos = dbuf ge -1e-3
let mx = mean(wall * dbuf) / mean(wall)
let my = mean(wall * dout) / mean(wall)
let slope = mean(wall * (dbuf - mx) * (dout - my)) / mean(wall * (dbuf - mx) * (dbuf - mx))
let mx = mean(wneg * dbuf) / mean(wneg)
let my = mean(wneg * dout) / mean(wneg)
let slope_neg = mean(wneg * (dbuf - mx) * (dout - my)) / mean(wneg * (dbuf - mx) * (dbuf - mx))
let mx = mean(wpos * dbuf) / mean(wpos)
let my = mean(wpos * dout) / mean(wpos)
let slope_pos = mean(wpos * (dbuf - mx) * (dout - my)) / mean(wpos * (dbuf - mx) * (dbuf - mx))

if bad = 0 & vstar > 0
  let gain = abs(slope)
  let gain_neg = abs(slope_neg)
  let gain_pos = abs(slope_pos)
  echo "gain = $&gain"
  echo "gain_neg = $&gain_neg"
  echo "gain_pos = $&gain_pos"
  echo "v_star = $&vstar"
else
  echo "fd_gain: $&bad frames or the reset level were not measured, no figures"
end
.endc
.end
