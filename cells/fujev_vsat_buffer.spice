* Fujev VSAT buffer
.subckt fujev_vsat_buffer IN OUT ENRD VBP VDDH VSS

* enable inverter
* minimum size logic
XENN enrd_n ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size logic
XENP enrd_n ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer bias, 1.2 uA from VBP while ENRD is high
* The switch sits in the drain, as in the memory's source, so VBP keeps its
* gate and the wake-up moves little charge on the column's line.
* four copies of the memory's source
XBP bias_drain VBP VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide for a small drop at 1.2 uA
XBEN nbias enrd_n bias_drain VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four of the memory's dummies, against the four sources' wake charge
XBDUM ENRD VBP ENRD VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.8 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror master for the tail
XBD nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, holds the tail off while ENRD is low
XBOFF nbias enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unity-gain buffer onto the VSAT line
* The load step at LOAD_N shares the line with 120 REF nodes (about 15 pF)
* that rest near V*, so the buffer must slew and settle within 0.8 us.
* 24 copies of the master, about 29 uA, slews 15 pF by 0.5 V in 0.3 us
XTAIL tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide for gm, sets the follower's bandwidth into 15 pF
XINA mir IN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XINA
XINB OUT OUT tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small overdrive leaves VSAT headroom at 2.97 V
XLDA mir mir VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XLDA
XLDB OUT mir VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends fujev_vsat_buffer
