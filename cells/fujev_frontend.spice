* Fujev front end
.subckt fujev_frontend PD TX RST OVF TP ENFE VRST VAB VBN SF1OUT VDDH VDD VSS

* transfer gate
* long channel lowers the PD transfer level
XTX fd TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2 ad=0.17 as=0.17 pd=1.78 ps=1.78

* reset transmission gate
* minimum size keeps FD small
XRSTN fd rst_late VRST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size keeps FD small
XRSTP fd rst_n VRST VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* overflow transmission gate
* minimum size, settles CS within 0.2 us
XOVFN cs ovf_late fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, settles CS within 0.2 us
XOVFP cs ovf_n fd VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gates of the reset and overflow pairs
* The PMOS of each pair takes its line through one inverter and the NMOS
* through a second, so the PMOS always opens first, whatever the line's
* driver. The NMOS's falling gate then cancels most of the PMOS's charge on
* the node just isolated, and what FD and CS take as OVF opens they give
* back as it closes. With the NMOS opening first, FD took three to four
* times the charge (doc/failures/frontend-complement-order.md).
* minimum size, drives one gate
XRSIP rst_n RST VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XRSIN rst_n RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XRSLP rst_late rst_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XRSLN rst_late rst_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XOVIP ovf_n OVF VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XOVIN ovf_n OVF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XOVLP ovf_late ovf_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives one gate
XOVLN ovf_late ovf_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* overflow capacitor
* 100 fF
XCS cs VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* FD capacitor
* 7.6 fF brings FD to 12 fF
XCFD fd VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* Test capacitor, the smallest MIM (2.6 fF). The 0.8 fF MOM capacitor is
* nearer the planned 1 fF, but it spreads 21% over the capacitor corners while
* FD is mostly MIM, so its test step would not track FD's gain.
XCT TP fd sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* anti-blooming clamp
* Its drain is on the reset line, so it draws nothing while the reset line
* flushes FD at VFLUSH.
* l=1 keeps the reset line from moving the clamp level
XAB VRST VAB fd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* source follower
* short channel for a low Vgs
XSF1 VDDH fd SF1OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, gated in its own current
* VBN stays on the sink's gate, so a wake-up moves about 3 fC on the
* column's line, a tenth of a gate pulled from VSS. The switch is thin oxide
* because a fully-on thick-oxide NMOS reads as negative noise in .noise, and
* its drain never rises above VBN.
* same size as the column master
XSINK SF1OUT VBN sink_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drops under 1 mV at 0.3 uA
XSW sink_source enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cancel the sink's wake charge
* The dummy's channel empties as ENFE rises while the sink's fills, so VBN
* sees under 0.2 fC a pixel at wake-up, at every corner.
* sized against the sink's charge over the three corners
XDUMMY ENFE VBN ENFE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable on the logic supply
* thick oxide, its input swings to VDDH
XLSN enfe_n ENFE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* thick oxide, its input swings to VDDH
XLSP enfe_n ENFE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size logic
XENN enable enfe_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size logic
XENP enable enfe_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Park SF1OUT at VDDH while the follower is gated, which also keeps SF1 off.
* A floating SF1OUT creeps up to a level that depends on the last frame, and
* SF1's gate charge carries that level onto FD when the reset opens.
* minimum size, charges only SF1OUT
XPARK SF1OUT ENFE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fujev_frontend
