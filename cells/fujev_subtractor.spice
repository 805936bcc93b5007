* Fujev subtraction amplifier
.subckt fujev_subtractor BUF OUT PHI1_N ENRD VBN VCASP VAMP VDDH VSS

* input and feedback capacitors
* 90 fF each, top plates on x
XC1 x BUF sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
* 90 fF, equal to C1 for unit gain
XC2 x OUT sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56

* cascoded common-source stage
* The input, cascode and reset switch share one well on VAMP, so V* does not
* follow VDDH through the body effect.
* moderate inversion, under 3 fF on x
XM1 cas x VAMP VAMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long, keeps cas 0.25 to 0.45 V below VAMP
XM2 OUT casg cas VAMP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* same size as the column master
XM3 OUT sink VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
* The switch's well is VAMP, not VDDH, for less body effect at V*, and its
* only junction on x is p+ in that well, which no fall of x can forward-bias.
* minimum size for little injection and leakage
XSW x PHI1_N OUT VAMP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local enable inverter
* minimum size, drives gates only
XMINP enrd_n ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives gates only
XMINN enrd_n ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate the sink
* minimum size, passes a DC level
XMPASS VBN ENRD sink VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size pull-off
XMOFF sink enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate the cascode
* The cascode is gated with ENRD too, because the column bias is also live
* while ENFE is high. A live cascode with the sink off pulls OUT to VAMP, the
* next rise of BUF then lifts OUT past the well, and the reset switch moves
* charge onto x.
* minimum size, passes a DC level
XMCPASS VCASP ENRD casg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size pull-up
XMCOFF casg ENRD VAMP VAMP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold OUT low while gated
* Holding OUT at VSS keeps x below V* for any BUF swing while gated.
* minimum size, carries no current
XMCLAMP OUT enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fujev_subtractor
