* Fujev column bias
.subckt fujev_bias VBN VBP VCASN VDDH VSS

* The masters run all the time and are shared by the column's pixels, which
* gate their own currents, so the bias lines hold their levels between frames.
* VBN and VBP run at four times a pixel's current in four copies of its
* device, which gives the same levels with four times the pull-back after
* the charge that a whole column's wake-up moves. V* follows VBP about one
* for one, so VBP must be back within 0.25 mV by the first strobe.

* sink master, fed with 1.2 uA on VBN
* four copies of the pixel sink
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source master
* four copies of the sink master
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four copies of the memory buffer's source
XMP1 VBP VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate, two diodes above VSS
* one copy of the memory buffer's source, 0.3 uA
XMP2 VCASN VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the amplifier's source diode
XMD1 dio dio VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode, leaves the input device drain headroom under the cascode
XMD2 VCASN VCASN dio VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends fujev_bias
