* Fujev model block run, follower and amplifier noise

* Small-signal copies as in the noise bench: SF1 sampling onto a memory
* capacitor, and the memory buffer driving the amplifier in the decision.
* Weakly conducting switches set the DC level of each held node, so no
* fully-on thick-oxide NMOS sits in a noise path. The amplifier copy is the
* schematic core, because the extraction renames the devices whose noise
* is summed.
.subckt noise_core BUF OUT PHI1_N ENRD VBN VBP VCASN VSAT VTH SAT LOAD_N
+ AZ AZI_N CMP VDDH VDD VSS
XSUB BUF OUT PHI1_N ENRD VBP VCASN VDDH VDD VSS fujev_subtractor
XCMP OUT BUF VSAT VTH SAT LOAD_N AZ AZI_N ENRD VBN CMP VDDH VDD VSS
+ fujev_comparator
.ends noise_core

* supplies and static lines
VDDH vddh 0 {vddh}
VDD vdd 0 {vdd}
VSATS vsats 0 {vsat_column}
VTHS vths 0 {vth_rest}
VABS vabs 0 {vab_level}
VON on 0 {vddh}
VLON lon 0 {vdd}
XCOL vbn vbp vcasn vddh 0 fujev_column
VFDL fdlevel 0 2.5 AC 1
VHOLD hold 0 3.1
VPDL pdlevel 0 1.5
VSFL sflevel 0 1.3 AC 1
VSMPW smpweak 0 2.1

* SF1 onto a memory capacitor
* The reset and overflow pairs are open, and the anti-blooming clamp, its
* gate at VHOLD, is the weak switch that holds FD at the reset line's level.
XFE1 pd1 0 0 0 0 on fdlevel hold vbn sf1n vddh vdd 0 fujev_frontend
RPD1 pd1 pdlevel 1e12 noisy=0
XCM1 sf1n 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* memory buffer and amplifier in the decision
* A noiseless 100 GOhm from X to OUT holds X at V*, with its pole under 20 Hz.
XMEM2 sflevel smpweak 0 lon 0 on vbp buf2 vddh 0 fujev_memory
XCORE2 buf2 out2 on on vbn vbp vcasn vsats vths 0 on 0 on cmp2 vddh vdd 0
+ noise_core
RHOLD2 xcore2.xsub.x out2 1e11 noisy=0
CWBUF2 buf2 0 3f
CWOUT2 out2 0 2.5f

.control
set num_threads=1
save all
op
let vstar = v(xcore2.xsub.x)
let offset = abs(v(out2) - v(xcore2.xsub.x))
echo "model_read noise 1 vstar $&vstar offset $&offset"

* integrate from 1 kHz
noise v(sf1n) vfdl dec 20 1k 10g
setplot noise2
let sf1_v = onoise_total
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
let amp_v = sqrt(amp_sq)
let sf1_v = noise2.sf1_v
echo "model_read noise 2 sf1 $&sf1_v chain $&chain_v amp $&amp_v"
.endc
.end
