# Fujev

Fujev is a global-shutter frame-difference event pixel for SKY130, for always-on vision chips that wake a processor only when something moves. It is a 4T pixel with a lateral overflow integration capacitor (LOFIC), read at a high gain (S1, the floating diffusion alone) and a low gain (S2, the diffusion with the 100 fF overflow capacitor), stored in an in-pixel analog memory and differenced against the previous frame inside the pixel. A comparator decides ON and OFF events against a 12 mV threshold and chooses the gain of each frame with 20 mV of hysteresis, and latches hold the result for the column. Every analog node runs on the 3.3 V supply in g5v0d10v5 devices and the latches run on 1.8 V. The readout is power-gated between frames.

The IP is hand-written SPICE in `cells/`, one block a file, simulated with the kit's models in ngspice. The family of pixels that Fujev belongs to is described in "CDS Free Frame Differencing Event Vision Pixel with Lateral Overflow Capacitor for Dynamic Range Extension" (Jaklin, García-Lesta, López, Brea), section II, and in "Global Shutter CMOS Vision Sensors and Event Cameras for On-Chip Dynamic Information" (the same group, 2023).

```
 light -> PD --TX--> FD --SF1--SMP1/SMP2--> CS1, CS2 --SF2--> BUF --C1--> X --[amplifier]--> OUT --+--> OTA --> inverter --> latches --> UP DN GAIN GAIN_PREV
                      |                      (memory)    ^ SEL1/SEL2      C2 from OUT, PHI1 X-OUT   |      ^ REF on CREF (VTH)
                    OVF--CS 100 fF, RST to VRST, CT from TP                                 BUF ---+ (gain choice, REF loaded from VSAT)
 column: fujev_bias (VBN, VBP, VCASP from IREF, gated with ENFE and ENRD)
```

| Block | File | Contents |
|---|---|---|
| Front end | cells/fujev_frontend.spice | TX, RST and OVF transmission gates, CS, FD top-up and test capacitors, SF1 with a gated sink |
| Memory | cells/fujev_memory.spice | SMP1 and SMP2, CS1 and CS2, memory buffer SF2 with one input device per capacitor, selected in the drains |
| Subtractor | cells/fujev_subtractor.spice | C1 = C2 = 90 fF, cascoded PMOS common-source amplifier on the steady VAMP line, reset switch PHI1 |
| Comparator | cells/fujev_comparator.spice | input select, CREF, VSAT load, five-transistor OTA with a CMOS auto-zero switch and dummies, AC-coupled auto-zeroed inverter, level shifter |
| Core | cells/fujev_core.spice | subtractor and comparator |
| Latches | cells/fujev_latches.spice | UP, DN, GAIN and GAIN_PREV, memory selection |
| Pixel | cells/fujev_pixel.spice | the blocks above with estimated wire loads |
| Column bias | cells/fujev_bias.spice | gated mirror masters for VBN, VBP and VCASP |

## Results

Every figure below comes from the schematic (transistor-level netlists with junction areas and estimated wire loads, no layout extracted yet), from `signoff run signoff/fujev.toml` on the design at commit 39cde00. The corners are tt (1.8 V and 3.3 V, 27 C), ss_cold (1.62 V and 2.97 V, 0 C) and ff_hot (1.98 V and 3.63 V, 70 C).

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Frame-difference gain | 0.9 to 1.1 V/V | 0.998 | 0.998 (ff_hot) | schematic | met; the limit asks for the extracted core, which is pending |
| Offset sigma, 30 mismatch samples | at most 5 mV | 0.100 (mean 0.297) | tt only | schematic | met; extracted core pending |
| S2/S1 full-scale charge | at least 10 | 28.0 | 25.2 (ss_cold) | schematic | met |
| Drift of the stored frame in 1 ms | at most 4 mV | 0.018 | 0.030 (ss_cold) | schematic | met |
| Frame-difference noise | at most 1.5 mVrms | 1.66 | tt only | schematic, .noise plus sampled kT/C | missed, pending: the memory buffer and amplifier add thermal noise over OUT's whole bandwidth |
| Power at 1000 frames a second | at most 1 uW | 0.153 | tt only | schematic | met |
| Test mode, wrong events | 0 | 0 | 0 at every corner | schematic | met; extracted core pending |
| Scene, wrong events | 0 | 0 | tt only | schematic | met |
| Frames, wrong events | 0 | 0 | 0 at every corner | schematic | met |
| Subtractor phase margin | at least 60 deg | 126.0 | 126.0 (tt) | schematic | met |
| Comparator phase margin | at least 60 deg | 88.9 | 88.4 (ff_hot) | schematic | met |
| Model against transistors | at most 3 mV | | | | pending, the model is not built |
| Sequencer bench, reset test, slack, routing | 0 failures, no negative slack | | | | pending, the sequencer is not built |
| Dynamic range (stretch) | at least 80 dB | | | | not measured, needs the model |
| False events in 300 draws (stretch) | at most 1% | | | | not measured, needs the model |

Every figure not met and every part not built yet is listed in `signoff/pending`, which the test command prints. doc/datasheet.md has the operating levels, the frame timing, the tester procedure and the per-corner figures, and doc/design_review.rst the findings of the plan's review with the bench that covers each.

## Commands

```
make sim     # the long scene at tt, with each frame's decoded event beside the expected one
make test    # the script tests, then signoff run on every configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). It took 6 minutes on 8 cores.

## Tools

The project needs ngspice 45, the sky130A kit under `PDK_ROOT`, Tcl 8.6 and GNU make. It also needs `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | one ngspice testbench per figure, and benches/lib/ with the photodiode model, operating levels, frame drive, column bias wire and reference, pixel testbed and frame readout |
| scripts/ | event decode, mismatch statistics and plots, in Tcl |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | script tests, their cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, failure notes and plots |
