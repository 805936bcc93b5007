* Fujev column bias
.subckt fujev_bias IREF ENFE ENRD VBN VBP VCASP VAMP VDDH VSS

* enable, either phase
* minimum size logic
XMNA1 enb ENFE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMNA2 enb ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPA1 nora ENFE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPA2 enb ENRD nora VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMNB en enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPB en enb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* reference leg
* The switch carries only the 0.3 uA reference, never a pixel current. With
* it open the reference mirror output saturates and stops.
* wide for a small drop at 0.3 uA
XMSW IREF en VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* master, same size as every pixel sink for a 1:1 mirror
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size pull-off, pixel sinks see 0 V when gated
XMNOFF VBN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* memory buffer source master
* copy of the NMOS master
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as the pixel source for a 1:1 mirror
XMP1 VBP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size pull-up, pixel sources off when gated
XMPOFF VBP en VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* cascode gate from the amplifier's steady line
* The diode and its pull-up sit in their own well on VAMP. A well on VDDH
* would put a p+ junction from VAMP to VDDH in every column, forward-biased
* whenever VAMP leads VDDH at power-up.
* copy of the NMOS master
XMN2 VCASP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, 1.5 to 1.7 V below VAMP, leaves the input device 0.3 V of drain headroom
XMP2 VCASP VCASP VAMP VAMP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.13 as=0.13 pd=1.46 ps=1.46
* minimum size pull-up, cascodes off when gated
XMCOFF VCASP en VAMP VAMP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends fujev_bias
