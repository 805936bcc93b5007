* Fujev column bias
.subckt fujev_bias IREF ENFE ENRD VBN VBP VCASP VAMP VDDH VSS

* enable, either phase
XMNA1 enb ENFE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMNA2 enb ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPA1 nora ENFE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPA2 enb ENRD nora VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMNB en enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
XMPB en enb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* reference leg: switch carries only the 0.3 uA reference, never a pixel current
XMSW IREF en VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* master, same size as every pixel sink so the mirror is 1:1
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gated off: pixel sinks see 0 V
XMNOFF VBN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* PMOS master for the memory buffer source, same size as the pixel source
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 VBP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOFF VBP en VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* cascode gate from the amplifier's steady line
* weak diode, 1.4 V below VAMP, keeps the input device above saturation with 0.3 V for OUT
XMN2 VCASP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 VCASP VCASP VAMP VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMCOFF VCASP en VAMP VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends fujev_bias
