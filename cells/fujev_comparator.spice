* Fujev comparator
.subckt fujev_comparator OUT BUF VSAT VTH SAT SAT_N LOAD_N AZ AZ_N AZI_N ENRD VBN
+ CMP VDDH VDD VSS

* Both input selects are CMOS rather than PMOS alone, because a PMOS with its
* well on VDDH needs about 1.4 V of gate drive at BUF's low end of 1.2 V.

* input select, OUT while SAT is low
* minimum, INP drives one gate only
XSON inp SAT_N OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, INP drives one gate only
XSOP inp SAT OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input select, BUF while SAT is high
* minimum, INP drives one gate only
XSBN inp SAT BUF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, INP drives one gate only
XSBP inp SAT_N BUF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference
* 100 fF holds REF for a frame
XCREF ref VTH sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* minimum junction and leakage on REF
XLD ref LOAD_N VSAT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable inverter
* minimum size logic
XENN enrd_n ENRD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size logic
XENP enrd_n ENRD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail enable on the logic supply
* minimum thick oxide, input swings to VDDH
XTEN tail_en enrd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum thick oxide, input swings to VDDH
XTEP tail_en enrd_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA
* The tail is gated by a thin-oxide switch in its source, with VBN left on
* its gate, because a fully-on nfet_g5v0d10v5 reads as negative noise in
* .noise. The source rises to about 0.55 V while gated, so the tail is kept
* small to limit the charge it takes from VBN at each wake-up (0.8 fC,
* against 3 fC at the master's size).
* a fifth of the master's area, 0.31 to 0.41 uA
XTAIL tail VBN foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a few mV at 0.3 uA, long for low leakage while off
XTSW foot tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small, offset is stored anyway
XINP mir inp tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* small Cgd from the output onto REF
XINR oota ref tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* long channel for output resistance
XLDM mir mir VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel for output resistance
XLDO oota mir VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* auto-zero switch, dummies on the REF side
* twice minimum so the dummies are half
XAZN oota AZ ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice minimum width so the dummies are half, l=1 because the gated OTA
* output rises to VDDH and at l=0.5 the switch leaked 0.5 pA onto REF at ff_hot
XAZP oota AZ_N ref VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half the switch, takes its channel charge
XDMN ref AZ_N ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the switch, takes its channel charge
XDMP ref AZ ref VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Before the first auto-zero after power-up the inverter input floats, so
* CMP means nothing until then and the first frame is discarded.

* coupled inverter
* 20 fF passes 0.6 of the swing
XCC oota invin sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* long channel, 0.8 uA at its trip point
XIVN invout invin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel, 0.8 uA at its trip point
XIVP invout invin head VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, small injection onto the inverter input
XAZI invin AZI_N invout VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The inverter is cut off at its supply while ENRD is low, because the idle
* OTA output leaves the inverter near its trip point. A header is used, not
* a footer, because with a footer the output rises to VDDH, where the
* auto-zero PMOS has no gate drive left and leaks onto the stored input.
* minimum, carries under 1 uA
XHEAD head enrd_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter to the logic supply
* minimum thick oxide, input swings to VDDH
XLSN CMP invout VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum thick oxide, input swings to VDDH
XLSP CMP invout VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends fujev_comparator
