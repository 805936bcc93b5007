* Subtraction amplifier loop gain
.include benches/lib/levels.spice
.include benches/lib/column.spice
.include cells/fujev_core.spice
* the replica below is the schematic subtractor, also when the core is drawn
.include cells/fujev_subtractor.spice

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSAT vsat_src 0 {vsat_level}
RSAT vsat_src vsat 1k
VTH vth_src 0 {vth_rest}
RTH vth_src vth 1k

* column bias, read enabled
VENRD enrd_src 0 {vddh}
RENRD enrd_src enrd 1k
VENFE enfe 0 0
XCOL vbn vbp vcasn vddh 0 fujev_column

* memory tracking a steady SF1OUT on S1, so BUF has its own source impedance
VSF sf_src 0 0.9
RSF sf_src sf1out 1k
VSMP1 smp1_src 0 {vddh}
RSMP1 smp1_src smp1 1k
VSMP2 smp2 0 0
VSEL1 sel1_src 0 {vdd}
RSEL1 sel1_src sel1 1k
VSEL2 sel2 0 0
XMEM sf1out smp1 smp2 sel1 sel2 enrd vbp buf vddh 0 fujev_memory

* Comparator on OUT with its auto-zero closed, as in the store, which gives
* its floating reference a DC point.
VSATP sat 0 0
VLOAD load_n 0 {vddh}
VAZ az 0 {vddh}
VAZI azi_n 0 0

* core under test, reset closed for the first pass
VPHI phi_src 0 0
RPHI phi_src phi1_n 1k
XCORE buf out phi1_n enrd vbn vbp vcasn vsat vth sat load_n az
+ azi_n cmp vddh vdd 0 fujev_core
CCMP cmp 0 2f

* Hold the reset operating point in amplify with a DC path from OUT to x
* that is open at every frequency of the sweep.
LHOLD out xcore.xsub.x 1e12

* Inject the test current at the input device's drain (node cas). The loop
* cannot be cut, because the input gate and the feedback node are both x.
* The return ratio of the input transconductance g follows from the
* transfer Z = v(x)/i as T = -g Z / (1 + g Z).
IINJ 0 xcore.xsub.cas dc 0 ac 1

* Measure g on a replica held at the same x, cas and OUT. Its drain current
* goes straight into VCREP, so the cascode takes no part. It has its own BUF
* line, because its C1 would otherwise couple the test signal into the core.
VBREP buf_rep 0 1.9
XREP buf_rep out_rep vddh enrd vbp vcasn vddh vdd 0 fujev_subtractor
VXREP xrep.x 0 dc 1.7 ac 1
VCREP xrep.cas 0 dc 2.4
VOREP out_rep 0 dc 1.7

.control
set noaskquit
save v(xcore.xsub.x) v(xcore.xsub.cas) v(vddh) i(vcrep)

* copy the reset point onto the replica
op
let vstar = v(xcore.xsub.x)
let vcas = v(xcore.xsub.cas)
let vhigh = v(vddh)
set vhigh = "$&vhigh"
alter vxrep dc = vstar
alter vorep dc = vstar
alter vcrep dc = vcas
echo "sub_loop: reset point x $&vstar V, cas $&vcas V"

* reset loop
ac dec 20 10 10g
let g = real(i(vcrep)[0])
let z = v(xcore.xsub.x)
let loop = -g * z / (1 + g * z)
let mag = db(loop)
let ph = 180 * cph(loop) / pi
let gm_ua = -g * 1e6
echo "sub_loop: gm1 $&gm_ua uA/V"
let reset_ugf = -1
let reset_ph = 0
meas ac reset_ugf when mag=0 fall=1
meas ac reset_ph find ph when mag=0 fall=1
let reset_pm = 180 + reset_ph
let reset_gain = mag[0]
let reset_ugf_mhz = reset_ugf / 1e6
set reset_found = "$&reset_ugf"
set reset_pm = "$&reset_pm"
set reset_gain = "$&reset_gain"
set reset_ugf = "$&reset_ugf_mhz"
echo "sub_loop: reset loop gain $&reset_gain dB, crossing $&reset_ugf_mhz MHz, margin $&reset_pm deg"

* amplify loop, reset open
alter vphi dc = $vhigh
ac dec 20 10 10g
let g = real(i(vcrep)[0])
let z = v(xcore.xsub.x)
let loop = -g * z / (1 + g * z)
let mag = db(loop)
let ph = 180 * cph(loop) / pi
let amplify_ugf = -1
let amplify_ph = 0
meas ac amplify_ugf when mag=0 fall=1
meas ac amplify_ph find ph when mag=0 fall=1
let amplify_pm = 180 + amplify_ph
let amplify_gain = mag[0]
let amplify_ugf_mhz = amplify_ugf / 1e6
echo "sub_loop: amplify loop gain $&amplify_gain dB, crossing $&amplify_ugf_mhz MHz, margin $&amplify_pm deg"

* report only when both crossings were found
let reset_ugf = $reset_found
if reset_ugf > 0 & amplify_ugf > 0
  let reset_pm = $reset_pm
  let worst = min(reset_pm, amplify_pm)
  echo "phase_margin_deg = $&worst"
  echo "reset_pm_deg = $reset_pm"
  echo "amplify_pm_deg = $&amplify_pm"
  echo "reset_gain_db = $reset_gain"
  echo "amplify_gain_db = $&amplify_gain"
  echo "reset_ugf_mhz = $reset_ugf"
  echo "amplify_ugf_mhz = $&amplify_ugf_mhz"
else
  echo "sub_loop: a unity-gain crossing was not found, no figures"
end
.endc
.end
