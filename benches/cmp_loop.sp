* Fujev comparator auto-zero loop
.include benches/lib/levels.spice
.include benches/lib/column.spice
.include cells/fujev_core.spice

* In auto-zero the OTA is a unity follower from INP to REF. A test voltage
* on INP acts as a voltage injected in series with REF at the OTA's own
* input, whose impedance is a gate, so the return ratio is
* T = v(ref) / (v(inp) - v(ref)) with the loop closed at DC and at every
* frequency. The amplifier is held in reset, as it is for most of the
* auto-zero, and carries the test voltage from BUF to OUT through C1.

* supplies and steady lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSATS vsat_src 0 {vsat_level}
RSAT vsat_src vsat 1k
VTHS vth_src 0 {vth_rest}
RTH vth_src vth 1k

* column bias, read enabled
VENRD enrd_src 0 {vddh}
RENRD enrd_src enrd 1k
VENFE enfe 0 0
XCOL vbn vbp vcasn vddh 0 fujev_column

* memory buffer level at BUF, with the test voltage
VBUF buf_src 0 dc 2.2 ac 1
RBUF buf_src buf 1k

* store phase: reset, OTA and inverter auto-zero closed, INP from OUT
VPHI phi1_n_src 0 0
RPHI phi1_n_src phi1_n 1k
VSAT sat_src 0 0
RSAT1 sat_src sat 1k
VLOAD load_n_src 0 {vddh}
RLOAD load_n_src load_n 1k
VAZ az_src 0 {vddh}
RAZ az_src az 1k
VAZI azi_n_src 0 0
RAZI azi_n_src azi_n 1k

* core with the pixel's wire loads
XCORE buf out phi1_n enrd vbn vbp vcasn vsat vth sat load_n az azi_n
+ cmp vddh vdd 0 fujev_core
CWBUF buf 0 2f
CWOUT out 0 1.5f
CWCMP cmp 0 1f

.save v(xcore.xcmp.inp) v(xcore.xcmp.ref) v(xcore.xcmp.invin)

.control
* find the auto-zero operating point
op
let vref = v(xcore.xcmp.ref)
let vinp = v(xcore.xcmp.inp)
let vinverter = v(xcore.xcmp.invin)
echo "cmp_loop: INP $&vinp V, REF $&vref V, inverter input $&vinverter V"

* sweep the return ratio
ac dec 20 10 10g
let loop = v(xcore.xcmp.ref) / (v(xcore.xcmp.inp) - v(xcore.xcmp.ref))
let mag = db(loop)
let phase = 180 * cph(loop) / pi
let ugf = -1
let phase_ugf = 0
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1

* report the crossing
let gain_db = mag[0]
if ugf > 0
  let phase_margin_deg = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "cmp_loop: no unity-gain crossing found, no figures"
end
.endc
.end
