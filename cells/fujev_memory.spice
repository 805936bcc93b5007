* Fujev memory
.subckt fujev_memory SF1OUT SMP1 SMP2 SEL1 SEL2 ENRD VBP BUF VDDH VSS

* sampling switches
* SF1OUT is parked at VDDH while the samples are held, so the switches see
* over 3 V with their gates at VSS. At l=1 they leak about 25 times less
* than at l=0.5 (5 pA at ff_hot with CS1 at VSS).
* narrow for low injection, l=1 for low leakage
XSMP1 cs1 SMP1 SF1OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* narrow for low injection, l=1 for low leakage
XSMP2 cs2 SMP2 SF1OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* memory capacitors
* 100 fF
XC1 cs1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 100 fF
XC2 cs2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* buffer inputs, each well on BUF
* small gate couples little onto CS1
XIN1 drain1 cs1 BUF BUF sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.8 ad=0.17 as=0.17 pd=1.78 ps=1.78
* small gate couples little onto CS2
XIN2 drain2 cs2 BUF BUF sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.8 ad=0.17 as=0.17 pd=1.78 ps=1.78

* selection in the drains
* minimum size, carries only 0.3 uA
XSEL1 drain1 SEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, carries only 0.3 uA
XSEL2 drain2 SEL2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* source, gated in its own current
* The bias line stays on the source's gate, and the switch sits in the
* drain, so the gated source rests in triode with its channel formed. Its
* wake-up moves about 1 fC on VBP, a fortieth of a gate pulled to VDDH.
* same size as the column master
XSRC source_drain VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide for a small drop at 0.3 uA, quiet in .noise when fully on
XEN BUF enrd_n source_drain VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cancel the source's wake charge
* The dummy's channel fills as ENRD rises while the source's shrinks from
* triode to saturation, so VBP sees under 0.1 fC a pixel at wake-up.
* sized against the source's charge over the three corners
XDUMMY ENRD VBP ENRD VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable inverter
* minimum size logic
XINVN enrd_n ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size logic
XINVP enrd_n ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold BUF at VSS while the buffer is gated. A floating BUF settles to a level
* that depends on the last frame and on the core, and the input gates would
* couple that level into the memory when it samples.
* minimum size, no static current
XHOLD BUF enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fujev_memory
