# Fujev datasheet

Fujev is a global-shutter frame-difference event pixel with a lateral overflow capacitor, for SKY130. Each frame, the photodiode's charge is read at two gains and stored in the pixel. The pixel compares the stored signal with the one kept from the previous frame and reports an ON or OFF event when the difference passes a 12 mV threshold at the memory buffer. A frame sequencer in synthesisable SystemVerilog drives the pixel lines of the array and decodes each pixel's latches into events, and a real-number SystemVerilog model of the pixel stands in for the transistors in system simulation.

Figures come from transistor-level simulation, with the core (subtraction amplifier and comparator) extracted from its layout and every other block from its schematic, unless a figure says that it comes from the model or from the sequencer's routed layout.

## Operation

During integration the overflow switch OVF is on and TX sits at its barrier level VTXL, so charge that overflows the photodiode (PD) spills into the floating diffusion (FD) and the 100 fF overflow capacitor CS together. At the end of integration OVF opens and TX transfers the PD's charge onto FD alone. The high-gain signal S1 (FD, about 12 fF) is sampled onto CS1 through the source follower SF1. OVF then closes, TX pulses again, and the low-gain signal S2 (FD and CS, about 112 fF) is sampled onto CS2. FD, CS and the PD are then reset with a flush, and integration starts again. Light beyond S2's full scale is held off by an anti-blooming clamp from the reset line to FD, so a saturated pixel reads a steady S2 and gives no event. The frame is global shutter, because every pixel samples at the same time and keeps both signals in its memory.

The read phase starts when ENRD enables the memory buffer SF2, the subtraction amplifier and the comparator. The buffer output BUF reads the signal that the previous frame chose (GAIN_PREV). The amplifier's input capacitor C1 still holds the previous frame's BUF as charge on its floating input X, so OUT moves by minus the difference between the two frames (C1 = C2, a gain of 1 V/V). The amplifier is an NMOS input over a diode with an NMOS cascode and a PMOS source, so its reset level V* is two NMOS gate-source voltages above VSS and does not follow either supply. A 100 fF capacitor on OUT limits its noise bandwidth. The comparator compares OUT with REF, which holds the amplifier's reset level on CREF. Stepping the bottom plate VTH up by the event step and strobing STB_UP gives UP (OUT above REF, more light). Stepping it down and strobing STB_DN gives DN (less light).

The comparator then chooses the gain of the current frame. BUF reads S1 and REF is loaded from VSAT. Strobe A gives S2 when S1 is below VSAT. VTH is raised by 20 mV at REF and strobe B gives S2 when S1 is below VSAT plus 20 mV. GAIN takes strobe A when GAIN_PREV is S1 and strobe B when it is S2, so a pixel that sits at VSAT holds its gain. Finally BUF reads the chosen signal and the amplifier and comparator are reset and auto-zeroed in turn, which stores the current frame on X and the amplifier's reset level, with the OTA's offset, on REF.

The comparator's second stage is an auto-zeroed inverter coupled from the OTA's output through 52 fF. A dummy on the inverter's input, driven from AZI_N through an inverter on VDD, takes back the charge that the inverter's auto-zero switch leaves as it opens, and 4.7 fF from the OTA's output to REF lets the OTA settle before the inverter stores its zero. The decision therefore sits at the OTA's balance. In the threshold bench, which searches the edges in 50 us frames with the lines driven through 1 kOhm and no column wire, each polarity's threshold at BUF stays within 12 +- 3 mV at every corner. In the sequencer's 1 ms frames DN is lower, and at 70 C with slow PMOS devices and VDDH low it falls below the 9 mV of the threshold row (see Limitations). The pixel makes every complementary gate it needs from one line, so the order in which the halves of each switch open is set inside the pixel and not by the array's line drivers.

VSAT comes from a dark reference pixel in each column (fujev_vsat). It is a shielded photodiode of the pixel's size with copies of the pixel's front end and memory on the same lines. Its test capacitor is driven by the STEP line, which falls by 1.3 V at 2.5 us and returns during the reset, so it takes about 3.4 fC off the reference's FD. A unity-gain buffer (fujev_vsat_buffer, about 29 uA while ENRD is high) copies the reference's S1 onto the column's VSAT line. VSAT therefore sits that charge below S1's dark level in the same frame, through the same followers and with the same reset and dark charge as every pixel of the column. A fixed VSAT cannot do this, because S1's dark level moves by about 0.77 V over the corners and crossings. The reference draws about 2.1 uW a column at tt, 0.018 uW for each of its 120 pixels.

The sequencer reads UP, DN, GAIN and GAIN_PREV through the column after ENRD falls and decodes each frame as follows.

| GAIN_PREV | GAIN | UP | DN | Event |
|---|---|---|---|---|
| equal to GAIN | | 1 | 0 | ON |
| equal to GAIN | | 0 | 1 | OFF |
| equal to GAIN | | 0 | 0 | none |
| S1 | S2 | any | any | ON |
| S2 | S1 | any | any | OFF |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| PD | analog | about 1.6 V after reset | photodiode cathode (the photodiode is outside the cell) |
| TX | input | 0, VTXL, VTXH | transfer gate |
| RST | input | 0/VDDH | reset transmission gate, complements made inside |
| OVF | input | 0/VDDH | overflow transmission gate, complements made inside |
| TP | input | 0 to 0.2 V | test pulse onto FD through 2.6 fF |
| VRST | input | 1.0 V then 2.6 V | reset line, flush and reset levels |
| SMP1, SMP2 | input | 0/VDDH | memory sampling of S1 and S2 |
| ENFE, ENRD | input | 0/VDDH | front-end and read enables, which gate the pixel's own currents |
| PHI1_N | input | 0/VDDH | amplifier reset, active low |
| VSAT | input | from the column's fujev_vsat | gain switch point at BUF, about 3.4 fC of light below S1's dark level |
| VTH | input | 1.0 V rest | bottom plate of CREF, stepped for the thresholds |
| SAT | input | 0/VDDH | comparator input from BUF instead of OUT, complement made inside |
| LOAD_N | input | 0/VDDH | loads REF from VSAT, active low |
| AZ | input | 0/VDDH | OTA auto-zero, complements made inside |
| AZI_N | input | 0/VDDH | inverter auto-zero, active low |
| STB_UP, STB_DN, STB_SATA, STB_SATB | input | 0/VDD | latch strobes |
| CPY | input | 0/VDD | GAIN_PREV takes GAIN |
| STORE | input | 0/VDD | memory selection follows GAIN |
| CLR | input | 0/VDD | memory selection forced to S1 |
| ROW | input | 0/VDD | row select, high while the pixel's row is read |
| UP, DN, GAIN, GAIN_PREV | output | open drain onto the column lines | each 1 pulls its precharged line low while ROW is high; UP is more light, DN less, GAIN and GAIN_PREV high for S2 |
| VBN, VBP, VCASN | input | from fujev_bias | column bias lines, steady at all times |
| VAB | input | 1.8 V | gate of the anti-blooming clamp on FD |
| VDDH | supply | 3.3 V +- 10% | analog supply |
| VDD | supply | 1.8 V +- 10% | latch supply |
| VSS | supply | 0 V | ground |

The level lines VRST, VTH at rest and VAB draw no DC current. VSAT and STEP belong to each column, because VSAT comes from the column's dark reference. A 7 mV step of VDDH between two frames gives no event (frames bench). A step of 10% of VDDH between two frames gives a false event in a dark pixel, because the comparator's references follow VDDH. REF and the trip point that the inverter stores on its 52 fF coupling capacitor are set against VDDH by the OTA's PMOS load and the inverter's header, and are held from one frame's auto-zero to the next frame's strobes. VDDH must therefore be held steady while frames run. The 10% step was run on the pixel with its column in the sequencer's 1 ms frames, in a deck that is not among the project's benches.

CLR only forces the memory selection to S1 and clears no latch.

## Operating levels

| Line | Level | Note |
|---|---|---|
| VRST | 2.6 V, 1.0 V during the flush | FD and CS reset level |
| VTXL, VTXH | 0.9 V, 2.4 V | TX barrier during integration, and transfer |
| VSAT | from the column's dark reference | S1's switch point, about 3.4 fC of light below S1's dark level at every corner |
| STEP | 1.3 V, 0 V from 2.5 to 10 us | the dark reference's test capacitor (2.6 fF), which takes about 3.4 fC off its FD |
| VAB | 1.8 V | anti-blooming clamp gate, holds FD at 0.93 to 1.14 V under 200 fC |
| VTH steps | 15.9 mV for the event threshold, 80 mV for the hysteresis | VTH moves REF by about 0.75 of its step, because REF carries its wiring in the drawn core and the 4.7 fF capacitor from the OTA output beside CREF, so REF steps by 12 mV. In the gain decision REF starts from the VSAT load with the OTA's output away from its stored balance, and the 4.7 fF then divides a later move of REF by one plus the OTA's loop gain, so the 80 mV step gives about 20 mV of hysteresis at BUF at tt, not 60 |
| IREF | 0.3 uA | the column masters run at four times IREF in four copies of the pixel device, so each pixel sink and source carries 0.3 uA (the amplifier's source 0.45 uA) |
| TP step | 0.136 V | 25 mV at BUF at tt (23 to 26 mV over the corners) |

## Frame timing

Times are from the start of the frame, at 1000 frames a second. Lines not listed are at rest.

| Time (us) | Event |
|---|---|
| 0 to 5 | OVF off |
| 0 to 9 | ENFE on |
| 0.1 to 2 | TX at VTXH, transfer (left out in test mode), one cycle after OVF opens |
| 2.5 to 10 | STEP at 0 V (the column reference's fixed charge) |
| 2.5 | test mode: TP steps |
| 3 to 4.9 | SMP1, S1 sampled |
| 5 to 6 | TX at VTXH, second transfer with OVF on |
| 7 to 8.9 | SMP2, S2 sampled |
| 9.5 to 11.5 | RST on, VRST at 1.0 V to 10.5 us, TX at VTXH to 10.6 us; integration starts at 10.6 us |
| 15 to 35 | ENRD on |
| 15 to 15.2 | CPY |
| 20 to 21.2 | VTH up by the event step, STB_UP at 20.8 |
| 21.5 to 23.2 | VTH down by the event step, STB_DN at 22.8 |
| 23.5 to 28.6 | CLR |
| 24 to 28.5 | SAT, with LOAD_N low from 24.2 to 25 |
| 26 | STB_SATA |
| 26.5 to 28.2 | VTH up by the hysteresis step, STB_SATB at 27.8 |
| 29 to 34.5 | STORE |
| 29 to 32, 32.5, 33 | PHI1 on, then AZ, then AZI, each opening in that order |
| 36 to 72 | the rows are read, 0.3 us each (120 rows) |

## Frame sequencer

The sequencer (rtl/fujev_sequencer.sv, module fujev_sequencer) runs the frame timing above from a 10 MHz clock, so every time in the table is a whole number of 100 ns cycles and a frame is 10000 cycles. One sequencer serves the whole array, because every pixel runs the same frame at the same time. After the store it scans the rows one at a time, samples the readout of every column (fujev_readout) and decodes each pixel of the row into an event. Its outputs are logic levels on the 1.8 V supply, each from its own flip-flop, so they never glitch.

| Parameter | Default | Function |
|---|---|---|
| NROWS | 120 | rows of the array, one ROW line each |
| NCOLS | 160 | columns of the array, one readout each |
| FRAME_CYCLES | 10000 | frame length in 100 ns cycles. A shorter frame keeps every phase and the scan, and must be at least 363 + 3 NROWS cycles |

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock |
| rst_n | input | 1 | reset, asserted asynchronously and released on the clock through two flip-flops |
| run | input | 1 | frames run while high, and a frame that has started always finishes. While low, the pixel is held in reset |
| test_mode | input | 1 | sampled at each frame start. The frame leaves out its first transfer and steps TP |
| wake_count | input | 15 by default, to count to NROWS x NCOLS | count of events in a frame at which wake rises |
| col_up, col_dn, col_gain, col_prev | input | NCOLS | UP_Q, DN_Q, GAIN_Q and PREV_Q of each column's readout |
| tx_barrier, tx_transfer | output | 1 | TX at VTXL or at VTXH. Both low puts TX at 0 V, which the sequencer never does |
| rst, flush | output | 1 | RST, and VRST at 1.0 V in place of 2.6 V |
| ovf, tp | output | 1 | OVF, and TP at +0.136 V in place of 0 |
| step | output | 1 | STEP at 0 V in place of its 1.3 V rest, for the column's dark reference |
| enfe, enrd, smp1, smp2 | output | 1 | enables and memory sampling |
| phi1_n, az, azi_n | output | 1 | amplifier reset and the two auto-zeros, opening in that order |
| vth_up, vth_down, vth_hys | output | 1 | VTH at rest plus the event step, minus the event step, or plus the hysteresis step |
| sat, load_n | output | 1 | comparator input from BUF, and REF loaded from VSAT |
| stb_up, stb_dn, stb_sata, stb_satb, cpy, store, clr | output | 1 | latch strobes and memory selection |
| row | output | NROWS | ROW of each row, high while the row is read |
| pre_n | output | 1 | precharge of every column's lines, low except while a row is read |
| event_valid | output | 1 | one-cycle pulse after each row's sample in a reported frame |
| event_row | output | 7 by default, to number NROWS rows | row of the events on event_on and event_off |
| event_on, event_off | output | NCOLS | each column's decoded event, held from one event_valid to the next |
| wake | output | 1 | high once a frame's count of events reaches wake_count |

The pixel lines on VDDH (RST, OVF, ENFE, ENRD, SMP1, SMP2, PHI1_N, SAT, LOAD_N, AZ and AZI_N) are driven through level shifters outside the sequencer. The pixel makes every complement it needs from these lines, so a lagging line driver cannot misalign a pair. TX, VRST, TP, STEP and VTH are analog multiplexers selected by the sequencer's outputs, between the levels of the table above. The strobes, CPY, STORE, CLR, ROW and PRE_N are on VDD and go to the pixels and readouts directly. The level shifters and multiplexers are not part of this IP and were not simulated, because the transistor benches drive the pixel lines from behavioural line drivers (benches/lib/lines.spice), one a column, which map the sequencer's outputs to the lines' levels through 1 kOhm with 20 ns edges.

### Row scan

The latches keep the frame's result after ENRD falls at 35 us, and the rows are read from 36 us, each in three cycles. Row r (0 to NROWS - 1) is read as follows.

| Time (us) | PRE_N | ROW[r] | Action |
|---|---|---|---|
| 36.0 + 0.3 r to 36.1 + 0.3 r | low | low | the column lines precharge to VDD |
| 36.1 + 0.3 r to 36.3 + 0.3 r | high | high | each 1 bit of the row pulls its line low |
| 36.3 + 0.3 r | falls | falls | the clock edge samples col_up, col_dn, col_gain and col_prev of every column |
| 36.3 + 0.3 r to 36.4 + 0.3 r | low | low | event_valid with event_row = r, if the frame is reported |

A row's read must therefore settle within 0.2 us of ROW rising. PRE_N is low at every other time, in reset and while the pixel is held. With 120 rows the last sample is at 72.0 us, long before CPY changes GAIN_PREV at 15 us into the next frame. The sequencer decodes each column by the table under Operation. When GAIN equals GAIN_PREV, UP gives ON and DN gives OFF. Otherwise the event is ON when GAIN is S2 (high) and OFF when it is S1.

### Hold and discarded frames

While run is low, and while rst_n is asserted, the pixel is held in reset. RST is on with VRST at 2.6 V, TX is at VTXH so that the photodiode stays at FD's reset level, OVF is on, and ENFE, ENRD, the strobes, ROW and PRE_N are inactive. A frame that ends with run low is followed by the hold from 1000 us, where the next frame would have started. When run is high in the hold, the sequencer ends it as the frame's own reset ends. TX returns to VTXL 0.1 us after the clock edge that finds run high, RST opens 0.9 us later, and the first frame starts (OVF off) 0.2 us after that, so the first exposure is 1.1 us long.

Two frames are discarded after reset, after every start from the hold and after every change of test_mode. A discarded frame runs in full, so it stores its frame and REF again, but gives no event_valid and counts no event. The first frame after such a change compares with a frame stored before it, and the second with a frame taken under another exposure. A test frame, for example, leaves out the transfer, so its S1 holds no photodiode charge. Without the discards every lit or warm pixel would report OFF on entering test mode and ON on leaving it.

In test mode TP runs a cycle of four frames at 0, +a, 0 and 0, entered at its last 0, so a test run gives TP at 0, 0, +a, 0, 0. The first two test frames are discarded, so the third reports OFF and the fourth ON.

### Wake

wake lets the array wake a processor only when enough of it moves, so that isolated false events do not. The sequencer counts the events (ON or OFF) of each reported frame as its rows are sampled. wake rises two cycles after the sample of the row that brings the count to wake_count. It falls two cycles after the last sample of a scan whose count stays below wake_count (a discarded frame counts none), at the end of a frame after which run is low, and in reset. It therefore stays high through frames that keep reaching the count. A wake_count of 0 sets wake in every reported frame. Set wake_count above the count that false events reach in a static scene (see Noise in static scenes).

## The column

The pixel is built for a column of 120 rows (a 160 x 120 array). The drawn core is 88.0 x 52.1 um (4585 um2), so the pitch is about 90 um and a column about 10.8 mm long, and every bench estimates its wires at that pitch (about 0.12 fF/um of metal, 10.8 fF a row on each line). Every pixel runs the frame at the same time, so all 120 pixels of a column wake together on the shared lines, and only the read of the latches goes row by row.

### Readout

Each latch drives its column line through two NMOS in series, one on ROW and one on the bit, so a 1 pulls the precharged line low while its row is selected and a 0 leaves it high. A dark, static pixel has all four bits at 0 and moves no line, and no latch node connects to a line, so a read never disturbs the latches. The column readout (fujev_readout, one per column on VDD) precharges the four lines while PRE_N is low and senses each with a static inverter, whose output (UP_Q, DN_Q, GAIN_Q, PREV_Q) is the bit. The lines have no keeper, so the selected pull-down meets no fight. The inverter's trip point sits below VDD/2, which leaves a high line the wider margin against the other rows' leakage.

The readout bench drives one row's four bits onto lines of 120 rows, with the wire and the other 119 rows' stacks holding the state that leaks most onto the line (bit 1, ROW low).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Read time, ROW's clock edge to every output past 90% of VDD, four 1 bits (ns) | 39.1 | 49.9 | 34.4 |
| Lowest high line above the sense's trip point, 119 rows leaking (V) | 0.97 | 0.87 | 1.08 |
| Wrong outputs at the sample edge and latch states lost | 0 | 0 | 0 |

These are from the readout bench in the run of 939aeb5 (schematic). The sequencer samples the outputs 200 ns after the select's clock edge, four times the slowest read. At the seven crossings of make crossings (2c1e409) the read takes 34 to 50 ns and the high line stays 0.83 V or more above the trip point (doc/crossings.md).

The read energy is drawn from VDD by the precharge, so a row that reads all 0 costs almost nothing: a dark, static scene costs 0.016 pJ a pixel and frame (power bench at tt, run of 939aeb5). A real event discharges at most three of the four lines; the power bench's second column, whose rows all hold four 1 bits, costs 18.8 pJ a pixel and frame, an upper bound.

### Line drive

Every shared line of the pixel is driven once a column, at the foot of the column, through 1 kOhm with 20 ns edges, from the sequencer's logic outputs mapped to the levels under Operating levels. Every bench drives the lines this way (benches/lib/lines.spice), and no line is driven from one source for the whole array. The table gives each line's load, from the cells' gate and junction sizes and the wire (line-load bench, `make line-loads`, at tt). A column's time constant through 1 kOhm in ns equals its load in pF.

| Line | Per pixel (fF) | Per column of 120 (pF) | Per 160 x 120 array (pF) |
|---|---|---|---|
| TX | 13.0 | 1.56 | 250 |
| RST, OVF | 12.3 | 1.47 | 235 |
| VRST, while RST is on (FD and CS) | 127.0 | 15.2 | 2438 |
| SMP1, SMP2 | 11.4 | 1.36 | 218 |
| ENFE | 13.9 | 1.67 | 267 |
| ENRD | 39.1 | 4.69 | 750 |
| VTH | 38.4 | 4.61 | 737 |
| SAT | 28.2 | 3.39 | 542 |
| LOAD_N | 13.6 | 1.63 | 261 |
| AZ | 21.8 | 2.61 | 418 |
| AZI_N | 24.4 | 2.93 | 469 |
| PHI1_N | 21.9 | 2.63 | 420 |
| STB_UP, STB_DN | 13.0, 13.1 | 1.56, 1.57 | 250, 251 |
| STB_SATA, STB_SATB | 12.2, 11.8 | 1.46, 1.42 | 234, 227 |
| CPY, STORE, CLR | 13.1, 13.3, 12.1 | 1.57, 1.59, 1.45 | 251, 254, 232 |
| TP | 13.4 | 1.61 | 257 |
| UP, DN, GAIN, GAIN_PREV | 11.1 each | 1.33 each | 214 each |
| ROW, one line a row of 160 pixels | 12.1 | 1.93 a row line | 232 |
| PRE_N, one a column | | 0.016 | 2.6 |

Driven from one 1 kOhm source, the array's 2.4 nF on VRST would take about 2.4 us to settle against a 1 us reset, so the reset level, and every frame difference with it, would follow the array's light. A driver per column settles its 15 pF in about 15 ns. The column bench runs half of the column's other rows lit beyond S2's full scale and prints how far a dark pixel's reset level moves: 0, -0.001 and 0 mV at tt, ss_cold and ff_hot, to the 1 uV that the bench prints (column bench on 939aeb5, `signoff sim benches/column.toml column`, schematic blocks with the extracted core).

### Power sequence

Raise VDD first, so the sequencer holds the pixels in reset with every line idle, then VDDH. Power down in the reverse order: stop the frames, then let VDDH fall, then VDD. The level references (VRST, VFLUSH, VTXL, VTXH, VAB and VTH) may be present at any time, because the column drivers that pass them run from VDDH and cannot stand above it.

No line that reaches a p+ diffusion in a VDDH well may stand more than 0.3 V above VDDH. VRST reaches the source of the reset gate's PMOS in every pixel and in the dark reference, and ENRD reaches the dummies of the memory buffer and of the VSAT buffer, so both come from drivers on VDDH. The 0/VDDH lines come from drivers on VDDH, and the 0/VDD lines (the strobes, CPY, STORE, CLR, ROW and PRE_N) from drivers on VDD, which reach only gates and VDD wells. The power-sequence bench ramps VDD and VDDH up and down in this order with the lines driven so, and prints the largest forward current into a VDDH well: 16.8, 13.5 and 36.3 nA at tt, ss_cold and ff_hot (run of 939aeb5, extracted core), against the 100 nA of its row. At ss, 70 C and low supplies (make crossings on 2c1e409) it reaches 101.5 nA, in the bias's XMP2 drain junction as VCASN stands 0.72 V above the falling VDDH, over the row. While VDDH falls in 10 us the column's own VCASN and VSAT lines, which the bias and the VSAT buffer make on VDDH, stand up to 0.81 V and 0.57 V above it and drain through p+ junctions in VDDH wells (at most 36 nA a junction, at ff_hot). This breaks the 0.3 V rule and is listed in signoff/pending.

### Column bias

The column bias (fujev_bias) runs all the time. VBN and VBP come from masters at 1.2 uA and VCASN from a 0.3 uA leg, and every pixel keeps the gates of its current sources on these lines and gates its own currents. When the whole column wakes the bias lines move and must be back before they matter, because V* follows VBP about one for one. The frames bench reads them in every judged frame with the whole column waking together. In the run of 939aeb5 the sampled S1 moved at most 0.001, 0.002 and 0.032 mV in the last 0.5 us before SMP1 opens, BUF at most 0.011, 0.010 and 0.008 mV in the last 0.5 us before STB_UP, and VBP at STB_UP stood at most 0.096, 0.106 and 0.077 mV from its level at the store, at tt, ss_cold and ff_hot, against 0.5, 0.5 and 0.25 mV. The frames lit at 60 fC and beyond are left out of S1's worst, because FD sits on the overflow barrier there and follows the light through the sample (up to 7.7 mV at ff_hot) while S1 is never read. VBN, VBP and VCASN swing by up to 112, 49 and 38 mV as the column wakes (ff_hot).

The pixel's power counts one 120th of the column's bias (9.2 uW a column), of its VSAT reference and readout, and of the charge of the control lines and levels.

## Tester procedure

The test capacitor lets you check the threshold and both polarities in darkness, with no light source. The gain choice needs light. Run the sequencer as it is, because it discards the first two frames after reset, after a start and after each change of test_mode for you.

1. Darkness. Run at least 100 frames in darkness. Every reported frame must give no event, with GAIN and GAIN_PREV both S1.
2. Test mode. Assert test_mode for five frames in darkness. TP steps to +0.136 V at 2.5 us in the third frame and returns while RST is on. The first two test frames are discarded. The third frame must report OFF (+25 mV at BUF), the fourth ON (-25 mV) and the fifth no event, with GAIN and GAIN_PREV S1 throughout. The two frames after test_mode falls are discarded too.
3. Threshold. Repeat step 2 with smaller TP steps of both signs. TP gives about 0.18 mV at BUF per mV at tt, so the events should start near 60 to 65 mV on TP for each polarity, and DN somewhat lower in the sequencer's 1 ms frames. At 27 C each polarity's threshold at BUF must lie within 12 +- 3 mV. Do not apply this window at 70 C, because in 1 ms frames DN falls below 9 mV there with slow PMOS devices and VDDH low. The offset (sigma about 0.3 mV) spreads this edge by about 2 mV on TP for each sigma.
4. Gain. Light the pixel with about twice S1's window (about 7 fC a frame at tt), then with about three times, then turn the light off. The lit frame must report ON with GAIN S2, the brighter frame ON with both gains S2, and the dark frame OFF with GAIN S1.

| Seen | Likely cause |
|---|---|
| Events in darkness | offset or noise beyond the threshold, a missing VTH step, or leakage on X or REF |
| GAIN S2 in darkness | the column's STEP line stuck low or its VSAT reference not running, or dark charge beyond S1's window |
| No event in test mode | no TP step reaches FD, the threshold is too high, or the comparator or a strobe is stuck |
| OFF and ON swapped in test mode | the strobes or VTH's steps swapped |
| An event in the fifth test frame | the threshold is too low, or the stored frame drifted |
| No ON when the light comes on | the gain choice or its strobes, VSAT, or GAIN_PREV not copied |
| Events that stop after a reset, a start or a change of test_mode and come back two frames later | normal: two frames are discarded after each |

Steps 1 to 3 were run on the transistors (the frames, test-mode and threshold benches) and steps 1, 2 and 4 on the model under the sequencer (the sequencer bench). The threshold bench searches each polarity's edge with test-mode steps in darkness until the smallest step that fired and the largest that did not are within 0.5 mV.

## Pixel model

The model (model/fujev_pixel_model.sv, module fujev_pixel_model) is a real-number SystemVerilog model of one pixel with the sequencer's lines as its inputs, the photocurrent as a real input and the four latches and OUT - REF as outputs. It runs in Icarus 13 with `iverilog -g2012`. Its equations are as follows, with every parameter from block simulations at the corner.

| Quantity | Equation |
|---|---|
| photodiode charge | the photocurrent plus the dark current, integrated from the end of the reset transfer, spilled onto FD and CS above the full well while OVF is on |
| S1 at BUF | BUF0,S1 - A1 A2 (V + k V^2), with V = Q_FD / C_FD |
| S2 at BUF | BUF0,S2 - A1 A2 (Q_FD + Q_CS) / (C_FD + C_S) |
| test pulse | C_T times the TP step onto FD, or onto FD and CS while OVF is on |
| memory | BUF holds the selected sample, with its droop, and the selection follows CLR, STORE and GAIN |
| OUT | V* - G (BUF - BUF on X), within V* plus or minus its swing, with the drift of X |
| REF | V* plus the stored offset, plus 0.81 of VTH's step, plus the measured kick of the comparator's output |
| gain choice | BUF against VSAT plus strobe A's measured flip, or plus strobe B's after the hysteresis step, chosen by GAIN_PREV |
| noise | kT/C of FD reset (on C_FD + C_S, split by OVF), photodiode transfer, memory sampling, the amplifier's reset on X and REF's auto-zero, and the followers' and amplifier's noise from .noise, each a seeded Gaussian draw, and photon and dark shot noise (variance q Q) on every charge increment from a seed of its own |

The model flags a control sequence that the transistors would not survive (for example SMP2 opening after ENFE falls, a strobe while ENRD is low, or AZ opening before PHI1), prints it and counts it in protocol_errors. The sequencer's bench fails on any such count.

The model bench (scripts/model.tcl, run by signoff at every corner) first runs the column's dark reference for two real 1 ms frames in darkness and takes VSAT from its line at the end of LOAD_N. It then searches the gain decision's flips on the core alone with REF loaded from that VSAT (benches/model/gain.sp), and takes S1's window to strobe A's flip. It then simulates the front end with the memory, the core, the drift and the followers' noise through the same netlists as the other benches, with the core extracted, and writes the model's parameters. It then runs the whole pixel with its column over nine real 1 ms frames, with light levels set from S1's window at the corner: two dark frames, an ON, an OFF and an ON in S1, a change to S2, an ON and an OFF in S2, and a change back to S1. The model runs the same frames, and error_mv is the worst difference of OUT - REF just before the threshold step over the seven decided frames. At tt it also runs the offset bench over ten fixed mismatch seeds for the offset's sigma, and draws 300 dark frames with offset and noise for the noise floor and the false events at the 12 mV threshold.

![OUT minus REF before the threshold step, transistors and model, at tt](plots/model.png)

## Noise in static scenes

Photon and dark shot noise set the edge of the event threshold in a static scene. The model bench draws both, with the circuit's own noise, over 2000 static 1 ms frames at each of five light levels (darkness, 0.5 and 0.9 of S1's window, 1.1 of the window and half of S2's full scale). It prints the threshold's margin in sigma of the frame difference and the false-event rate per pixel and frame, ON and OFF together. In the run of 939aeb5 named in the README, the smallest margin at 27 C (tt) is 3.95 sigma at the top of S1, 4.0e-5 false events per pixel and frame, and darkness keeps 7.99 sigma. At 70 C (ff_hot) the smallest margin is 2.66 sigma, again at the top of S1, 4.0e-3 per pixel and frame, and darkness falls to 3.26 sigma, because about 2.9 pA of dark current adds about 2.5 mV rms to the difference of two 1 ms frames. At ss_cold the smallest is 4.68 sigma (1.4e-6). S2 keeps at least 7.2 sigma at every corner. The model agrees with the transistors within 1.65 mV at every corner in that run.

Where the margin is small you can shorten the exposure at 70 C by resetting the photodiode later in the frame, because the dark charge and its variance scale with the exposure (the sequencer has no later photodiode reset yet). You can also count the events of each frame and wake the processor only above a count that isolated false events do not reach, for example about 20 a frame over a 160 x 120 array in darkness at 70 C.

## Contrast threshold

The smallest change of light that a pixel reports depends on the gain it reads and on the light it sees. In S1 a step of about 0.15 fC reports ON and about 0.21 fC reports OFF at tt, so the smallest reported contrast falls from 14% (ON) and 21% (OFF) at 1 fC to 4% and 6% near the top of S1. At the switch to S2 the conversion gain drops about ninefold, and the pixel needs about 1.3 fC for ON and 1.9 fC for OFF, so the contrast jumps to about 30% and then falls again, to 2.7% and 3.8% at 50 fC. A pixel that came down from bright light and is held in S2 by the gain hysteresis just above the switch reports OFF only when its light falls past strobe B's flip, which can take half its light. At 70 C the dark charge of a 1 ms frame (about 2.9 fC at ff_hot) adds to the light, so S1 reads from about 3 fC in darkness and its contrast stays under 6%.

![Smallest reported step of light against the frame's charge, from the model at tt, ss_cold and ff_hot](plots/contrast.png)

The figure comes from the model with each corner's parameters from the model bench (`make contrast`, which runs the model bench at the three corners and scripts/contrast.tcl, on commit 69528a6). For each charge and polarity the script runs four-frame trials under the sequencer (a history frame of darkness or of 60 fC, two frames at the charge and one stepped frame) with a geometric ladder of steps, then a linear ladder inside the bracket, and takes the smallest step whose frame reports the event. The model draws no noise in these trials, so the curve is the deterministic threshold, and noise spreads each edge by the margins under Noise in static scenes.

## Measured figures

![BUF reading S1 and S2 against photocharge at tt](plots/fullscale.png)

![OUT minus REF at the decision and the event of each frame of the scene at tt](plots/scene.png)

![Noise terms at OUT for a difference of two frames at tt](plots/noise.png)

![The drawn core](plots/fujev_core.png)

The table below is from the run of `.ci/run` in a clean clone of commit 939aeb5 that the README's results table comes from. The core is extracted from its layout (capacitance only, zero DRC errors and an LVS match) and the other blocks are schematics with estimated wire loads. Every pixel-level bench carries the column's other 119 pixels, the column's VSAT reference and readout, and the frame drive generated from the sequencer's RTL. The corners are tt (1.8 V and 3.3 V, 27 C), ss_cold (1.62 V and 2.97 V, 0 C) and ff_hot (1.98 V and 3.63 V, 70 C). The full-scale, scene, noise and model plots were drawn by scripts/plots.tcl from the tt logs of the run of c6fae78 and were not drawn again from this run (`make plots` runs those benches again at tt and draws them); the plot of the drawn core is from the same layout script, and the contrast plot from `make contrast` on 69528a6.

| Figure | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Frame-difference gain (V/V), in both configurations | pixel, extracted core | 0.988 | 0.988 | 0.987 |
| Amplifier reset level V* (V) | extracted core | 1.89 | 2.06 | 1.70 |
| Subtractor loop gain in amplify (dB) | extracted core | 45.3 | 44.0 | 45.4 |
| Comparator OTA loop gain in auto-zero (dB) | extracted core | 42.0 | 40.4 | 42.2 |
| VSAT from the column's reference in darkness (V) | pixel, extracted core | 2.19 | 2.19 | 1.93 |
| Gain decision, strobe A's flip below VSAT at BUF (mV) | extracted core, model bench's search | 11.2 | 3.3 | 17.2 |
| Gain hysteresis at BUF (mV) | extracted core, model bench's search | 21.0 | 32.6 | 18.4 |
| S2/S1 full-scale charge | pixel, extracted core | 35.0 | 31.6 | 36.6 |
| S1 full scale to VSAT (fC) | pixel, extracted core | 3.53 | 4.75 | 2.51 |
| S1 window of light above darkness (fC) | pixel, extracted core | 3.43 | 4.88 | 2.31 |
| S2 full scale (fC) | pixel, extracted core | 124 | 150 | 92 |
| S2 linearity through the S1 window (%) | pixel, extracted core | 0.50 | 0.18 | 0.16 |
| FD capacitance (fF) | pixel, extracted core | 12.8 | 15.4 | 10.4 |
| BUF in darkness, S1 (V) | pixel, extracted core | 2.42 | 2.45 | 2.13 |
| UP threshold at BUF, threshold bench's 50 us frames (mV) | pixel, extracted core | 11.36 | 10.95 | 11.48 |
| DN threshold at BUF, threshold bench's 50 us frames (mV) | pixel, extracted core | 11.75 | 11.53 | 11.61 |
| Drift of the stored frame in 1 ms (mV) | extracted core | 0.055 | 0.043 | 0.252 |
| Drift of OUT - REF at the strobe in 1 ms (mV) | extracted core | 0.077 | 0.045 | 0.055 |
| Leakage into X (fA) | extracted core | 5.0 | 3.9 | 22.7 |
| Test-mode BUF steps (mV) | pixel, extracted core | +24.7, -24.6, 0.15 | +26.0, -25.8, 0.06 | +22.5, -22.5, 0.11 |
| Subtractor phase margin (deg) | extracted core | 95.0 | 93.2 | 94.8 |
| Comparator phase margin (deg) | extracted core | 90.4 | 92.9 | 89.7 |
| VSAT buffer phase margin (deg) | schematic | 92.9 | 93.5 | 92.7 |
| Test mode and frames, wrong events | pixel, extracted core | 0 | 0 | 0 |
| S1, BUF and VBP settling, worst judged frame of frames (mV) | pixel, extracted core | 0.001, 0.011, 0.096 | 0.002, 0.010, 0.106 | 0.032, 0.008, 0.077 |
| Row read time (ns), high line's margin (V) | readout, schematic | 39.1, 0.97 | 49.9, 0.87 | 34.4, 1.08 |
| Forward current into a VDDH well, supplies ramped (nA) | pixel, extracted core | 16.8 | 13.5 | 36.3 |
| Model against transistors, worst OUT - REF difference (mV) | model and pixel | 0.82 | 1.61 | 1.65 |
| S1 conversion gain at BUF (mV/fC) | model's block runs | 67.1 | 55.0 | 79.8 |
| S2 conversion gain at BUF (mV/fC) | model's block runs | 7.53 | 6.48 | 8.53 |
| CS (fF) | model's block runs | 101.1 | 115.8 | 87.8 |
| Dark current (fA) | model's block runs | 16.5 | 7.6 | 2894 |
| Dynamic range (dB) | model | 80.0 | 80.9 | 71.2 |
| Single-frame floor in darkness (electrons at S1) | model | 74.0 | 76.1 | 149.2 |

At tt only: offset sigma 0.29 mV (mean -0.62 mV) over 30 mismatch samples on the extracted core, noise 1.23 mVrms, power 0.215 uW and no wrong event in the 19-frame scene. On the model at tt, no false event in 300 draws of offset and noise at the 12 mV threshold, with the offset's sigma taken as 0.24 mV from the model bench's ten mismatch seeds. The dynamic range and false events are judged at tt, and the model's S2 full scale (118.5 fC at tt) is read at the point where S2 leaves its line, a little below the full-scale bench's 124 fC.

The short frame sequence (frames) runs real 1 ms frames at every corner: two static frames across a 7 mV step of VDDH and back, an ON and an OFF of 2 and 0.9 fC in S1, a change to S2 with a step below the threshold right after it, a change back to S1 with one, a change to S2 again with one of the other sign, a static pair at about 260 fC (twice S2's full scale) and a drop to 60 fC after it. Every decided frame is right at every corner.

The noise is an estimate, because ngspice has no periodic noise analysis. Its terms at OUT, for a difference of two frames, are FD reset 0.68 mV, photodiode transfer 0.64 mV, memory sampling 0.28 mV, source followers 0.57 mV (SF1 0.44, SF2 0.37), amplifier reset 0.30 mV and amplifier in the decision 0.39 mV. The sampled terms use gains measured on the pixel with the extracted core, and the .noise copies of the amplifier are schematics, because the extraction renames the devices whose noise is summed.

The power at tt is 0.121 uW of the pixel's own (0.120 uW from VDDH, 0.9 nW from VDD) and 0.094 uW of its share of the column: 9.18 uW of column bias, 2.11 uW of the VSAT reference and 0.031 uW of line charge, over 120 rows. Its read adds 0.016 pJ a frame in a dark, static scene. The power bench's second column, whose every row holds four 1 bits, puts the read at 18.8 pJ a pixel and frame and the power at 0.234 uW when every pixel reports an event (a real event sets at most three bits). The pixel's own power is about 20 nW higher than the 0.100 uW of earlier records because the bench now averages over a frame in the repeating state (doc/failures/power-unsettled-frame.md).

The sequencer's bench runs 44 frames of a 4 x 4 array of model pixels under the RTL, with different light in each pixel and two rows on the model's ff_hot parameters, and judges 456 pixel events with no failure and no protocol error (run of 939aeb5): events in both gains and both polarities, the tester's test-mode frames entered and left with lit pixels, a pause of 1.5 ms with run low, resets inside the row scan, between the gain strobes and in the middle of the integration, each followed by two discarded frames, and wake against several wake_count settings. The reset test found no unknown output at any clock edge from the first reset edge, through a pause and a reset inside the scan. The flow runs the sequencer for an 8 x 16 array (the whole 160 x 120 array routed with no violation, setup slack 55.7 ns and hold slack 0.139 ns, on the RTL of 8871909 but took 12 CPU-minutes, so CI runs the smaller array, which keeps every kind of path; flow/config.mk): a design area of 6335 um2 at 31% of its core, with no routing or antenna violation and no unrouted net.

| Sequencer timing, routed, 5% derate | slow (ss, 1.60 V, 100 C) | fast (ff, 1.95 V, -40 C) |
|---|---|---|
| Setup slack (ns) | 56.65 | 58.73 |
| Hold slack (ns) | 0.300 | 0.111 |

At the crossings of the ranges and over mismatch, see doc/crossings.md and doc/mismatch.md, each with the command that made it.

## Limitations

S1's window is 2.1 to 5.0 fC of light above darkness over the corners and crossings (make crossings on 2c1e409, doc/crossings.md: 2.11 fC at fs_hot_high, 5.00 fC at sf_cold_low), because VSAT follows S1's dark level but the reference's fixed charge follows the MIM capacitor's corner while S1's bend follows the photodiode's full well. At ff with high resistors and capacitors the gain switches at 5 fC, the last point at which S1 still holds its slope, and at fs, 70 C and high supplies the window is 2.1 fC, so both ends have little margin. In the same record the threshold bench, in its 50 us frames with no column wire on the lines, puts UP within 10.2 to 12.7 mV and DN within 10.2 to 14.2 mV at every crossing, and within 9.7 to 13.1 mV and 10.2 to 12.0 mV at the four corners with the supplies at opposite ends. There UP at fs, 70 C, VDD high and VDDH low is the lowest (0.73 mV above 9 mV), and DN is lowest at ss, 70 C and low supplies, where the OTA is slowest to follow VTH's steps (doc/failures/comparator-dn-strobe-settling.md). In the sequencer's 1 ms frames, with the column wires on the lines, DN is lower than that bench gives at every corner that was tried, and DN, not UP, has the least margin. It falls below 9 mV at 70 C with VDDH low, at ss with VDD low and at fs with VDD high, while UP stays within 12 +- 3 mV. These runs were made in decks that are not among the project's benches, and no bench of the project measures the thresholds in 1 ms frames (listed in signoff/pending). Test mode's steps of +25, -25 and 0 mV decide right at every corner and crossing in the test-mode bench, and every decided frame of the frames bench is right at the three corners and seven crossings, so no requirement of the specification is missed. The 9 to 15 mV threshold rows are the project's own. The frame benches cap the time step, because a latch flipped under a 0.2 us step at ss_cold (see the design notes). The core is drawn at 4585 um2 in two rows of transistors beside its capacitors, which sets a pitch of about 90 um; placing the MIM capacitors over the transistors would shrink it.

The dynamic range on the model is 79.99 dB at tt, 0.01 dB under the specification's 80 dB stretch row (listed in signoff/pending), because S2's full scale (118.5 fC) is a little below the plan's and the single-frame floor in darkness is 74.0 electrons, led by FD reset and the photodiode's transfer; at 70 C the dark current's shot noise takes it to 71.2 dB. The model bench's offset sigma comes from ten mismatch seeds, against thirty in the offset row. The model takes OUT - REF with the comparator's kick on REF as the transistors show it, but its decision compares OUT with REF without the kick, and no bench has compared the model's decisions with the transistors' at the very edge of the threshold.

The sequencer's flow times both corners with the flow's one nominal RC extraction, not with maximum RC at the slow corner and minimum RC at the fast one. The setup slack leaves 56 ns to spare, so only the fast corner's hold slack (0.11 ns) could move noticeably. The level shifters and multiplexers between the sequencer and the pixel are outside this IP and were not simulated.

REF is loaded from VSAT 0.1 to 0.3 V above V*, where the OTA's balance differs from the one stored at V*, so strobe A flips 11.2, 3.3 and 17.2 mV below VSAT at BUF at tt, ss_cold and ff_hot, and the hysteresis between strobes A and B is 21.0, 32.6 and 18.4 mV (the model bench's search on the extracted core, in the run of 939aeb5). The hysteresis moves with the corner because the OTA's output-to-REF capacitor divides VTH's step by one plus the OTA's loop gain once the load opens, and the OTA's output meets its rail during the step (doc/failures/comparator-gain-hysteresis-loop.md). Both flips move the switch by a fraction of 1 fC of light and were allowed for in the STEP level; the model decides the gain with the measured flips. STEP is a column line that the sequencer drives (output step); the benches take its timing, like every other line's, from benches/lib/drive.spice, which scripts/drive.tcl writes from the RTL's simulation.
