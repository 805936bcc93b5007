* Fujev subtraction amplifier
.subckt fujev_subtractor BUF OUT PHI1_N ENRD VBP VCASN VDDH VSS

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
XMD src src VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, gate from the column
XM2 OUT VCASN cas VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* same size as the column master
XM3 OUT VBP top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate the source in its own current
* The bias line stays on the gate of XM3, so the column's gate lines carry no
* charge at each wake-up. A fully-on PMOS is quiet in .noise.
* wide for a small drop at 0.3 uA
XMEN top enrd_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
* CMOS, because x sits near 1.3 V at ff_hot and 2.2 V at ss_cold, beyond
* either device alone with its body effect.
* minimum size for little injection and leakage
XSWP x PHI1_N OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* hold OUT high while gated
* BUF falls to VSS while gated. With OUT at VDDH the two falls leave x
* between 0.5 and 1.2 V, so x never goes below VSS and the reset switch's
* n+ junction on x stays reverse-biased.
* minimum size, carries only leakage
XMCLAMP OUT ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fujev_subtractor
