* Fujev model block run, dark current in real frames

* Two real 1 ms frames in darkness, so frame 1 reads the dark charge of a
* whole frame.
.param tframe=1m t0=2u nframe=2

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VAB vab 0 {vab_level}
VSAT vsat_src 0 {vsat_column}
RSAT vsat_src vsat 1k
VTP tp 0 0

* column bias and frame drive
XCOL vbn vbp vcasn vddh 0 fujev_column
XDRV tx rst ovf vrst enfe enrd smp1 smp2 phi1_n vth sat load_n
+ az azi_n stb_up stb_dn stb_sata stb_satb cpy store clr fujev_drive
+ tframe={tframe} t0={t0}

* photodiode
XPD pd 0 fujev_photodiode iph=0
VLIGHT pd light 0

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

.csparam frame_length={tframe} frame_start={t0} frame_count={nframe}
* The step is capped at 0.2 us as in the full-scale bench.
.tran 10n {t0+(nframe-1)*tframe+36u} 0 0.2u
.save v(buf) i(vlight)

.control
set num_threads=1
run

* read S1 at 28.4 us and S2 at 34.3 us
let k = 1
while k < frame_count
  let tk = frame_start + k * frame_length
  let tprev = tk - frame_length
  let s1 = -1
  let s2 = -1
  let charge = -1
  meas tran s1 find v(buf) at=$&tk+28.4u
  meas tran s2 find v(buf) at=$&tk+34.3u
  meas tran charge integ i(vlight) from=$&tprev to=$&tk
  let tint = frame_length - 10.6u
  echo "model_read long $&k charge $&charge integration $&tint s1 $&s1 s2 $&s2"
  let k = k + 1
end
.endc
.end
