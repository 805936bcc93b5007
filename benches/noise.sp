* Fujev frame-difference noise
.include benches/lib/testbed.spice
.include cells/fujev_subtractor.spice
.include cells/fujev_comparator.spice

* schematic core for the .noise copy
.subckt noise_core BUF OUT PHI1_N ENRD VBN VBP VCASN VSAT VTH SAT LOAD_N
+ AZ AZI_N CMP VDDH VDD VSS
XSUB BUF OUT PHI1_N ENRD VBP VCASN VDDH VDD VSS fujev_subtractor
XCMP OUT BUF VSAT VTH SAT LOAD_N AZ AZI_N ENRD VBN CMP VDDH VDD VSS
+ fujev_comparator
.ends noise_core

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the frame-difference noise is an estimate. The sampled terms
* are kT/C with capacitances and gains measured on the pixel in transient, and
* the source followers and the amplifier come from .noise at the phase in
* which each is sampled or decided. Each frame difference holds two
* independent frames, so every per-frame term counts twice in power.
.param tframe=60u t0=2u nframes=4

* supplies
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}

* pixel in transient: dark frame 2, then 20 pA integrated for frame 3
* made by scripts/pwl.tcl IPHOT pd 0 2e-6 60e-6 9.5e-6 1e-12 0 0 20
IPHOT pd 0 PWL(0 0.0 7.15e-05 0 7.151e-05 0 0.0001315 0 0.00013151 2e-11)
XPD pd 0 fujev_photodiode iph=0
VTP tp 0 0
XTB pd tp up dn gain gain_prev vddh vdd 0 fujev_testbed tframe={tframe} t0={t0}
.csparam frame_length={tframe} frame_start={t0} photo_current=20p

* absolute temperature as a node, read by the control section
BKELVIN kelvin 0 V=temper+273.15

* static lines for the small-signal copies
VSATS vsats 0 {vsat_level}
VTHS vths 0 {vth_rest}
VABS vabs 0 {vab_level}
VON on 0 {vddh}
VLON lon 0 {vdd}
XCOL vbn vbp vcasn vddh 0 fujev_column

* Weakly conducting switches set the DC level of each held node, with a
* pole below 1 Hz, so no fully-on thick-oxide NMOS sits in a noise path.
VFDL fdlevel 0 2.5 AC 1
VHOLD hold 0 3.1
VPDL pdlevel 0 1.5
VSFL sflevel 0 1.3 AC 1
VSMPW smpweak 0 2.1

* SF1 sampling onto the memory capacitor, which stands on SF1OUT as a kit MIM
* The reset and overflow pairs are open, and the anti-blooming clamp, its
* gate at VHOLD, is the weak switch that holds FD at the reset line's level.
XFE1 pd1 0 0 0 0 on fdlevel hold vbn sf1n vddh vdd 0 fujev_frontend
RPD1 pd1 pdlevel 1e12 noisy=0
XCM1 sf1n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* memory buffer and amplifier in the decision, amplifier reset open
* With the reset switch open, X has no DC path and the operating point put
* the amplifier at a rail. A noiseless 100 GOhm from X to OUT holds X at V*,
* with its pole under 20 Hz, well below the 1 kHz start of the integration.
* The amplifier's own share is summed from its devices in this copy, so it
* sees BUF's real source impedance. The copy is the schematic core, because
* the drawn core's extraction renames its devices.
XMEM2 sflevel smpweak 0 lon 0 on vbp buf2 vddh 0 fujev_memory
XCORE2 buf2 out2 on on vbn vbp vcasn vsats vths 0 on 0 on cmp2 vddh vdd 0
+ noise_core
RHOLD2 xcore2.xsub.x out2 1e11 noisy=0

* the pixel's wire estimates on BUF and OUT
CWBUF2 buf2 0 3f
CWOUT2 out2 0 2.5f

.tran 20n {t0+nframes*tframe}
.save v(kelvin) v(sf1n) v(out2) v(pd) v(xtb.xpix.xfe.fd) v(xtb.xpix.xmem.cs1) v(xtb.xpix.buf) v(xtb.xpix.out)

.control
run

* frame times: S1 sample, read, store and after the store
* Chain gains are read just before the reset closes, 14 us after ENRD, when
* the column's bias lines have settled from the wake-up.
let tf = frame_length
let t2 = frame_start + 2*tf
let t3 = frame_start + 3*tf
let s1_dark = t2 + 4.8e-6
let s1_lit = t3 + 4.8e-6
let early = t2 + 20e-6
let late = t2 + 50e-6
let read_dark = t2 + 28.9e-6
let read_lit = t3 + 28.9e-6
let store_dark = t2 + 31.5e-6
let reset_dark = t2 + 34e-6

* conversion gain at FD from the lit frame, charge = current x integration
let tint = tf - 10.64e-6
let charge = photo_current * tint
meas tran fd_dark find v(xtb.xpix.xfe.fd) at=$&s1_dark
meas tran fd_lit find v(xtb.xpix.xfe.fd) at=$&s1_lit
let cfd = charge / (fd_dark - fd_lit)

* photodiode capacitance from its slope while integrating
meas tran pd_early find v(pd) at=$&early
meas tran pd_late find v(pd) at=$&late
let cpd = photo_current * 30e-6 / (pd_early - pd_late)

* chain gains: FD to BUF, memory to BUF, BUF to OUT
meas tran buf_dark find v(xtb.xpix.buf) at=$&read_dark
meas tran buf_lit find v(xtb.xpix.buf) at=$&read_lit
meas tran buf_store find v(xtb.xpix.buf) at=$&store_dark
meas tran mem_dark find v(xtb.xpix.xmem.cs1) at=$&read_dark
meas tran mem_lit find v(xtb.xpix.xmem.cs1) at=$&read_lit
meas tran out_reset find v(xtb.xpix.out) at=$&reset_dark
meas tran out_lit find v(xtb.xpix.out) at=$&read_lit
let a_chain = (buf_dark - buf_lit) / (fd_dark - fd_lit)
let a_sf2 = (buf_dark - buf_lit) / (mem_dark - mem_lit)
let g_fd = (out_lit - out_reset) / (buf_store - buf_lit)
let cfd_ff = cfd * 1e15
let cpd_ff = cpd * 1e15
echo "cfd_ff = $&cfd_ff"
echo "cpd_ff = $&cpd_ff"
echo "a_chain = $&a_chain"
echo "a_sf2 = $&a_sf2"
echo "g_fd = $&g_fd"

* source follower and amplifier noise, integrated from 1 kHz
* The node list saved for the transient would leave .noise with no data.
save all

* check that the amplifier sits at V* with OUT on X
op
let offset2 = abs(v(out2) - v(xcore2.xsub.x))
let vstar = v(xcore2.xsub.x)
echo "noise: V* $&vstar V, OUT off X by $&offset2 V"
let biased = 0
if offset2 < 0.01
  let biased = 1
end
noise v(sf1n) vfdl dec 20 1k 10g
setplot noise2
let sf1_v = onoise_total

* sum the amplifier's devices out of the chain's total
noise v(out2) vsfl dec 20 1k 10g 1
setplot noise4
let chain_v = onoise_total
let amp_sq = onoise_total.m.xcore2.xsub.xm1.msky130_fd_pr__nfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xmd.msky130_fd_pr__nfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xm2.msky130_fd_pr__nfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xm3.msky130_fd_pr__pfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xmen.msky130_fd_pr__pfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xmfoot.msky130_fd_pr__nfet_01v8^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xswp.msky130_fd_pr__pfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xswn.msky130_fd_pr__nfet_g5v0d10v5^2
let amp_sq = amp_sq + onoise_total.m.xcore2.xsub.xmclamp.msky130_fd_pr__pfet_g5v0d10v5^2
setplot tran1

* sampled terms, both frames
let kt = 1.380649e-23 * v(kelvin)[0]
let cmem = 2e-15 * (6.92 + 0.15)^2
let cx = 2 * 2e-15 * (6.56 + 0.15)^2
let c2 = 2e-15 * (6.56 + 0.15)^2
let fd_mv = sqrt(2 * kt / cfd) * a_chain * g_fd * 1000
let pd_mv = sqrt(2 * kt * cpd) / cfd * a_chain * g_fd * 1000
let memory_mv = sqrt(2 * kt / cmem) * a_sf2 * g_fd * 1000
let amp_reset_mv = sqrt(kt * cx) / c2 * 1000

* followers: SF1 sampled once a frame, SF2 at the store and at the decision
* The chain's remainder is SF2 with the column bias lines, both of which
* the store and the decision sample independently.
let sf2_sq = noise4.chain_v^2 - noise4.amp_sq
let sf1_mv = sqrt(2) * noise2.sf1_v * a_sf2 * g_fd * 1000
let sf2_mv = sqrt(2 * sf2_sq) * 1000
let sf_mv = sqrt(sf1_mv^2 + sf2_mv^2)
let amp_mv = sqrt(noise4.amp_sq) * 1000

let vn_mv = sqrt(fd_mv^2 + pd_mv^2 + memory_mv^2 + sf_mv^2 + amp_reset_mv^2 + amp_mv^2)
let positive = 0
if fd_mv > 0 & pd_mv > 0 & memory_mv > 0 & sf1_mv > 0 & sf2_sq > 0 & amp_mv > 0 & amp_reset_mv > 0
  let positive = 1
end
if op1.biased = 1 & positive = 1
  echo "fd_mv = $&fd_mv"
  echo "pd_mv = $&pd_mv"
  echo "memory_mv = $&memory_mv"
  echo "sf_mv = $&sf_mv"
  echo "sf1_mv = $&sf1_mv"
  echo "sf2_mv = $&sf2_mv"
  echo "amp_reset_mv = $&amp_reset_mv"
  echo "amp_mv = $&amp_mv"
  echo "vn_mv = $&vn_mv"
else
  echo "noise: the amplifier is off its operating point or a term is not positive, no figures"
end
.endc
.end
