* Fujev subtraction amplifier
.subckt fujev_subtractor BUF OUT PHI1_N ENRD VBP VCASN VDDH VDD VSS

* input and feedback capacitors
* 90 fF each, top plates on x
XC1 x BUF sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
* 90 fF, equal to C1 for unit gain
XC2 x OUT sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56

* cascoded common-source stage
* The input is NMOS over a diode, so V* is two NMOS gate-source voltages
* above VSS and no supply change moves it. The diode also lifts V* into the
* comparator's input range.
* moderate inversion, under 3 fF on x
XM1 cas x src VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same size as the input, sets its source one Vgs above VSS
XMD src src foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, gate from the column
XM2 OUT VCASN cas VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Made wider than the column master, for 1.25 times its current, because at
* w=1 l=4 the kit's ff model gives this device 20 nA of impact ionization at
* 2 V across it and only 25 MOhm of output resistance.
XM3 OUT VBP top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58

* output load
* Sets OUT's noise bandwidth, about 1.5 MHz in amplify, near what the
* decision needs. Without it the memory buffer's and the amplifier's thermal noise
* reach OUT over several MHz.
* 100 fF, bottom plate on VSS
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* gate the source in its own current
* The bias line stays on the gate of XM3, so a wake-up moves little charge
* on the column's VBP line. A fully-on PMOS is quiet in .noise.
* wide for a small drop at 0.3 uA
XMEN top enrd_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate the input branch in its own current
* While gated, OUT is clamped to VDDH and x can sit above V*, so without this
* switch the input branch draws up to 2 uA from the clamp. It is thin oxide
* because a fully-on nfet_g5v0d10v5 reads as negative noise in .noise.
* a few mV at 0.3 uA, long for low leakage while off
XMFOOT foot amp_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset switch
* CMOS, because x sits at V*, from 1.7 V at ff_hot to 2.1 V at ss_cold,
* beyond either device alone with its body effect.
* l=1 because OUT sits at VDDH while gated, where at l=0.5 this switch
* leaked 1.3 pA into x at ff_hot
XSWP x PHI1_N OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size for little injection and leakage
XSWN x phi1 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local inverters
* minimum size, drives gates only
XPHP phi1 PHI1_N VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives gates only
XPHN phi1 PHI1_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives gates only
XMINP enrd_n ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives gates only
XMINN enrd_n ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum thick oxide on VDD, input swings to VDDH
XAENP amp_en enrd_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum thick oxide on VDD, input swings to VDDH
XAENN amp_en enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold OUT high while gated
* BUF falls to VSS while gated. With OUT at VDDH the two falls leave x
* between about 1.2 and 2.2 V, so the reset switch's n+ junction on x stays
* reverse-biased. The clamp is wide because BUF drops by up to 2.6 V within
* a few ns as ENRD falls, and a minimum clamp let OUT follow it down and took
* x to VSS at ss_cold.
* holds OUT through BUF's fall
XMCLAMP OUT ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fujev_subtractor
