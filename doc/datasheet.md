# Fujev datasheet

Fujev is a global-shutter frame-difference event pixel with a lateral overflow capacitor, for SKY130. Each frame, the photodiode's charge is read at two gains and stored in the pixel. The pixel compares the stored signal with the one kept from the previous frame and reports an ON or OFF event when the difference passes a 12 mV threshold at the memory buffer. This page describes normal operation, the pins, the levels and timing that the benches use, the tester procedure and the measured figures. All figures are from the schematic.

## Operation

During integration the overflow switch OVF is on and TX sits at its barrier level VTXL, so charge that overflows the photodiode (PD) spills into the floating diffusion (FD) and the 100 fF overflow capacitor CS together. At the end of integration OVF opens and TX transfers the PD's charge onto FD alone. The high-gain signal S1 (FD, about 12 fF) is sampled onto CS1 through the source follower SF1. OVF then closes, TX pulses again, and the low-gain signal S2 (FD and CS, about 112 fF) is sampled onto CS2. FD, CS and the PD are then reset with a flush, and integration starts again. The frame is global shutter, because every pixel samples at the same time and keeps both signals in its memory.

The read phase starts when ENRD enables the memory buffer SF2, the subtraction amplifier and the comparator. The buffer output BUF reads the signal that the previous frame chose (GAIN_PREV). The amplifier's input capacitor C1 still holds the previous frame's BUF as charge on its floating input X, so OUT moves by minus the difference between the two frames (C1 = C2, a gain of 1 V/V). The comparator compares OUT with REF, which holds the amplifier's reset level on CREF. Stepping the bottom plate VTH up by the event step and strobing STB_UP gives UP (OUT above REF, more light). Stepping it down and strobing STB_DN gives DN (less light).

The comparator then chooses the gain of the current frame. BUF reads S1 and REF is loaded from VSAT. Strobe A gives S2 when S1 is below VSAT. VTH is raised by 20 mV at REF and strobe B gives S2 when S1 is below VSAT plus 20 mV. GAIN takes strobe A when GAIN_PREV is S1 and strobe B when it is S2, so a pixel that sits at VSAT holds its gain. Finally BUF reads the chosen signal and the amplifier and comparator are reset and auto-zeroed in turn, which stores the current frame on X and the amplifier's reset level, with the OTA's offset, on REF.

The column reads UP, DN, GAIN and GAIN_PREV after ENRD falls and decodes each frame as follows.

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
| RST, RST_N | input | 0/VDDH | reset transmission gate |
| OVF, OVF_N | input | 0/VDDH | overflow transmission gate |
| TP | input | 0 to 0.2 V | test pulse onto FD through 2.6 fF |
| VRST | input | 1.0 V then 2.6 V | reset line, flush and reset levels |
| SMP1, SMP2 | input | 0/VDDH | memory sampling of S1 and S2 |
| ENFE, ENRD | input | 0/VDDH | front-end and read enables, which gate the pixel's sinks and the column bias |
| PHI1_N | input | 0/VDDH | amplifier reset, active low |
| VSAT | input | 2.1 V | gain switch point at BUF |
| VTH | input | 1.0 V rest | bottom plate of CREF, stepped for the thresholds |
| SAT, SAT_N | input | 0/VDDH | comparator input from BUF instead of OUT |
| LOAD_N | input | 0/VDDH | loads REF from VSAT, active low |
| AZ, AZ_N | input | 0/VDDH | OTA auto-zero |
| AZI_N | input | 0/VDDH | inverter auto-zero, active low |
| STB_UP, STB_DN, STB_SATA, STB_SATB | input | 0/VDD | latch strobes |
| CPY | input | 0/VDD | GAIN_PREV takes GAIN |
| STORE | input | 0/VDD | memory selection follows GAIN |
| CLR | input | 0/VDD | memory selection forced to S1 |
| UP, DN, GAIN, GAIN_PREV | output | 0/VDD | latched results, GAIN high for S2 |
| VBN, VBP, VCASP | input | from fujev_bias | column bias lines |
| VAMP | supply | 2.8 V | steady line for the subtraction amplifier |
| VDDH | supply | 3.3 V +- 10% | analog supply |
| VDD | supply | 1.8 V +- 10% | latch supply |
| VSS | supply | 0 V | ground |

VAMP must be as steady between frames as VRST. The amplifier's reset level V* follows VAMP one for one and does not follow VDDH, so a 7 mV step of VDDH between two frames gives no event. OUT moves 2.1 times any change of VAMP between a frame's store and the next decision, so VAMP must not change by more than 0.5 mV in that time. VAMP must never exceed VDDH by more than 0.3 V. Bring VDDH up before VAMP and take it down after.

CLR only forces the memory selection to S1 and clears no latch.

## Operating levels

| Line | Level | Note |
|---|---|---|
| VRST | 2.6 V, 1.0 V during the flush | FD and CS reset level |
| VTXL, VTXH | 1.5 V, 2.7 V | TX barrier during integration, and transfer |
| VSAT | 2.1 V | 0.26 to 0.34 V below BUF in darkness |
| VTH steps | 12.4 mV for the event threshold, 20.6 mV for the hysteresis | REF carries about 3 fF beside CREF |
| IREF | 0.3 uA | each pixel sink and source copies it 1:1 |
| TP step | 0.136 V | 25 mV at BUF at tt (23 to 26 mV over the corners) |

## Frame timing

Times are from the start of the frame, at 1000 frames a second. Lines not listed are at rest.

| Time (us) | Event |
|---|---|
| 0 to 5 | OVF off |
| 0 to 9 | ENFE on |
| 0 to 2 | TX at VTXH, transfer (left out in test mode) |
| 2.5 | test mode: TP steps |
| 3 to 4.9 | SMP1, S1 sampled |
| 5 to 6 | TX at VTXH, second transfer with OVF on |
| 7 to 8.9 | SMP2, S2 sampled |
| 9.5 to 11.5 | RST on, VRST at 1.0 V to 10.5 us, TX at VTXH to 10.6 us; integration starts at 10.6 us |
| 15 to 35 | ENRD on |
| 15 to 15.2 | CPY |
| 20 to 21.2 | VTH up by the event step, STB_UP at 20.8 |
| 21.5 to 22.7 | VTH down by the event step, STB_DN at 22.3 |
| 23.5 to 28.6 | CLR |
| 24 to 28.5 | SAT, with LOAD_N low from 24.2 to 25 |
| 26 | STB_SATA |
| 26.5 to 28.2 | VTH up by the hysteresis step, STB_SATB at 27.8 |
| 29 to 34.5 | STORE |
| 29 to 32, 32.5, 33 | PHI1 on, then AZ, then AZI, each opening in that order |
| after 35 | the column reads the latches |

The column bias settles about 1.5 us (VBN) and 3.5 us (VBP) after its enable, because 0.3 uA charges the column wire. BUF is settled about 2 us before STB_UP.

## Tester procedure

The test capacitor lets a tester check the gain, the threshold and both polarities in darkness, with no light source.

1. Power up and run frames in darkness. Discard the first two frames after power-up. The first gain decision comes before the comparator's first auto-zero, so the second frame can report a false event from a stuck comparator.
2. Run five frames in test mode, in which the transfer at the start of the frame is left out, with TP at 0, 0, +0.136 V, 0 and 0. TP steps at 2.5 us and returns to rest while RST is on.
3. Frames 0 and 1 are discarded. Frame 2 must report OFF (+25 mV at BUF), frame 3 ON (-25 mV) and frame 4 no event. GAIN and GAIN_PREV must both be S1 in frames 2 to 4.

Every decision is taken 7.5 us after ENRD rises, well within the 20 us that the specification allows.

## Measured figures

![BUF reading S1 and S2 against photocharge at tt](plots/fullscale.png)

![OUT minus REF at the decision and the event of each frame of the scene at tt](plots/scene.png)

From `signoff run signoff/fujev.toml` on the design at commit 39cde00, schematic netlists.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frame-difference gain (V/V) | 0.998 | 0.998 | 0.998 |
| Amplifier reset level V* (V) | 1.78 | 1.68 | 1.90 |
| S2/S1 full-scale charge | 28.0 | 25.2 | 33.6 |
| S1 full scale (fC) | 4.52 | 5.94 | 3.00 |
| S2 full scale (fC) | 126 | 150 | 101 |
| S2 linearity through the S1 window (%) | 0.43 | 0.51 | 1.40 |
| FD capacitance (fF) | 12.3 | 14.9 | 10.1 |
| BUF in darkness, S1 (V) | 2.42 | 2.44 | 2.35 |
| Drift of the stored frame in 1 ms (mV) | 0.018 | 0.030 | 0.029 |
| Leakage into X (fA) | 1.6 | 2.7 | 2.6 |
| Drift of REF in 1 ms (mV) | 0.26 | 0.25 | 1.31 |
| Test-mode BUF steps (mV) | +24.9, -25.0, 0.06 | +25.8, -25.8, 0.01 | +23.0, -23.0, 0.00 |
| Subtractor phase margin (deg) | 126.0 | 127.0 | 127.1 |
| Comparator phase margin (deg) | 88.9 | 89.4 | 88.4 |
| Test mode and frames, wrong events | 0 | 0 | 0 |

OUT minus REF at the decision, as the scene plot shows it, includes the 12 mV event step on REF and the OTA's own offset of a few millivolts, which auto-zero stores on REF and the comparator takes off again.

At tt only: offset sigma 0.100 mV with a mean of 0.297 mV over 30 mismatch samples, noise 1.66 mVrms (over the 1.5 mV limit), power 0.153 uW, and no wrong event in the 19-frame scene.

The noise is an estimate, because ngspice has no periodic noise analysis. Its terms at OUT, for a difference of two frames, are FD reset 0.69 mV, photodiode transfer 0.66 mV, memory sampling 0.28 mV, source followers 1.17 mV (SF1 0.45, SF2 1.08), amplifier reset 0.30 mV and amplifier in the decision 0.55 mV. SF2 and the amplifier are integrated over OUT's whole bandwidth, which dominates. The power at tt is 0.116 uW from VDDH (pixel, one gated column bias and the reference mirror output), 0.036 uW from VAMP, 0.4 nW from VDD and 0.2 nW of control-line charge.

## Limitations

The noise estimate of 1.66 mV misses the 1.5 mV limit, because the memory buffer and the amplifier add thermal noise over OUT's whole bandwidth. The core is not drawn yet, so the rows that the specification holds on the extracted core (gain, offset and test mode) are met on the schematic only. The pixel model, the frame sequencer and its flow are not built, so the dynamic range and false-event figures are not measured. S1's full scale spreads by a factor of two over the corners, mostly with FD's MIM capacitance, and the dark charge at ff_hot over a 1 ms frame has not been simulated.
