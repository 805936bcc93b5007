* Fujev comparator
.subckt fujev_comparator OUT BUF VSAT VTH SAT LOAD_N AZ AZI_N ENRD VBN
+ CMP VDDH VDD VSS

* Both input selects are CMOS rather than PMOS alone, because a PMOS with its
* well on VDDH needs about 1.4 V of gate drive at BUF's low end of 1.2 V.

* SAT's complement, made here from SAT alone
* SAT_N follows SAT by about a nanosecond, so at each edge of SAT both
* selects conduct for that long and join OUT to BUF through two minimum
* switches. That happens at 24 us and 28.5 us of the frame, after both
* event strobes and before the reset at 29 us, while the open reset switch
* keeps x's charge, so neither the decided nor the stored frame sees it.
* minimum size, drives four gates
XSAN sat_n SAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, drives four gates
XSAP sat_n SAT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input select, OUT while SAT is low
* minimum, INP drives one gate only
XSON inp sat_n OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, INP drives one gate only
XSOP inp SAT OUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input select, BUF while SAT is high
* minimum, INP drives one gate only
XSBN inp SAT BUF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, INP drives one gate only
XSBP inp sat_n BUF VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* AZ's complements, made here from AZ alone
* When AZ falls, REF must be cut off from the OTA output before a dummy
* takes its charge from REF, or the dummy's charge comes through the switch
* from the OTA instead. AZ turns off the NMOS half first (at tt and ss_cold
* it barely conducts at REF anyway), az_n follows AZ through one inverter
* a few ns later and cuts off the PMOS half near the top of its rise, and
* az_d follows az_n through a slower inverter, so the PMOS dummy turns on
* only after the PMOS half is off. When AZ rises the order does not matter,
* because the switch then holds REF to the OTA for 3.5 us. With aligned AZ
* and AZ_N lines the dummies only worked if AZ_N led AZ, which a line
* driver across the array does not promise.
* minimum size, drives the PMOS half, the NMOS dummy and az_d
XANN az_n AZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XANP az_n AZ VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four times longer than az_n's inverter, so az_d falls after az_n is up
XADN az_d az_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* four times longer than az_n's inverter, so az_d falls after az_n is up
XADP az_d az_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* auto-zero switch, dummies on the REF side
* On the drawn core each gate's riser beside REF's carries about 0.7 fF,
* more than the channels, so what REF keeps is set by the gates that swing
* after the PMOS half cuts off: the rest of az_n's rise on the switch and
* the NMOS dummy, against az_d's fall on the PMOS dummy. With both dummies
* REF rose about 3 mV as AZ opened at every corner; without the NMOS dummy
* it fell by 45 mV, which the OTA could not follow before the inverter's
* auto-zero opened. The few mV left move the OTA output by its gain, which
* the output-to-REF capacitor below lets it finish before AZI_N rises.
* twice minimum so the dummies are half
XAZN oota AZ ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice minimum width so the dummies are half, l=1 because the gated OTA
* output rises to VDDH and at l=0.5 the switch leaked 0.5 pA onto REF at ff_hot
XAZP oota az_n ref VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half the NMOS half, on az_n, whose rise it shares with the PMOS half
XDMN ref az_n ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the PMOS half, takes its channel charge, on az_d so it turns on only
* after the PMOS half is off
XDMP ref az_d ref VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Before the first auto-zero after power-up the inverter input floats, so
* CMP means nothing until then and the first frame is discarded.

* Second stage
* The decision is the coupled inverter's trip against the zero it stored as
* AZI_N rose, so any charge that reaches its input after its switch opens
* moves the decision by that charge over CC at the OTA output, and by that
* over the OTA's gain at the input. The PMOS switch alone put about 3 fC
* there on the drawn core (64 mV at the inverter input at tt, 76 mV at
* ff_hot, mostly AZI_N's riser beside the input's), which with 20 fF and the
* OTA's gain left UP a few mV of its 12 mV at ff_hot. Three changes leave the
* decision at the OTA's balance at every corner: a dummy takes the switch's
* charge back, a CC of 52 fF instead of 20 fF divides what is left, and a
* small capacitor from the OTA output to REF makes the OTA settle within the
* half microsecond between its own auto-zero and the inverter's.

* OTA output to REF
* 4.7 fF, negative feedback of about 0.04 around the OTA. REF takes a few mV of
* charge as the auto-zero switch opens and the OTA output then moves by the
* gain times that; with the drawn wiring alone (about 0.01) it was still
* moving when the inverter stored its zero half a microsecond later, and the
* rest read as a DN bias of 2 to 3 mV at ss_cold. The capacitor speeds that
* settling and the settling after each VTH step about threefold and cuts the
* OTA's gain at the decision to about 20. Where the OTA settles is unchanged:
* it balances where OUT meets the stepped REF, so the threshold stays the
* VTH step times CREF's share of REF's capacitance, which now includes this
* capacitor (dvth in levels.spice).
XCK oota ref sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* coupled inverter
* 52 fF, passes about 0.6 of the swing and divides the charge left on the
* inverter input 2.6 times more than the former 20 fF
XCC oota invin sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* long channel, 0.8 uA at its trip point
XIVN invout invin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel, 0.8 uA at its trip point
XIVP invout invin head VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, small injection onto the inverter input
XAZI invin AZI_N invout VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dummy of the inverter's switch, made from AZI_N inside the pixel
* The switch cuts off when AZI_N passes about 0.4 V, so it leaves the
* charge of the rest of AZI_N's rise, VDDH less 0.4 V, on the inverter
* input, through its gate and riser beside the input. The dummy, both ends
* on the input, turns on after that, as azi falls through this inverter's
* delay, and takes charge back through its gate on both sides. Driven from
* VDDH the same dummy took back 1.7 times the switch's charge and left a DN
* bias of 2.5 mV; its gate now swings by VDD, 0.545 of VDDH at every corner,
* so it takes back about the switch's charge, and the ratio holds over the
* corners because both follow the supplies. Both ends of the dummy are the
* input, so it cannot leak across when the input rises above VDD while
* gated.
* minimum thick oxide on VDD, input swings to VDDH
XAIN azi AZI_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum thick oxide on VDD, input swings to VDDH
XAIP azi AZI_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the switch's size, its gate on azi
XDMI invin azi invin VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
