# Fujev

Fujev is a global-shutter frame-difference event pixel for SKY130, for always-on vision chips that wake a processor only when something moves. It is a 4T pixel with a lateral overflow integration capacitor (LOFIC), read at a high gain (S1, the floating diffusion alone) and a low gain (S2, the diffusion with the 100 fF overflow capacitor), stored in an in-pixel analog memory and differenced against the previous frame inside the pixel. A comparator decides ON and OFF events against a 12 mV threshold and chooses the gain of each frame with 20 mV of hysteresis, against a VSAT level that a dark reference pixel in each column sets a fixed charge below S1's dark level, and latches hold the result for the column. Every analog node runs on the 3.3 V supply in g5v0d10v5 devices and the latches run on 1.8 V. The readout is power-gated between frames.

The IP is hand-written SPICE in `cells/`, one block a file, simulated with the kit's models in ngspice. The family of pixels that Fujev belongs to is described in "CDS Free Frame Differencing Event Vision Pixel with Lateral Overflow Capacitor for Dynamic Range Extension" (Jaklin, García-Lesta, López, Brea), section II, and in "Global Shutter CMOS Vision Sensors and Event Cameras for On-Chip Dynamic Information" (the same group, 2023).

```
 light -> PD --TX--> FD --SF1--SMP1/SMP2--> CS1, CS2 --SF2--> BUF --C1--> X --[amplifier]--> OUT --+--> OTA --> inverter --> latches --> UP DN GAIN GAIN_PREV
                      |                      (memory)    ^ SEL1/SEL2      C2 from OUT, PHI1 X-OUT   |      ^ REF on CREF (VTH)
                    OVF--CS 100 fF, RST to VRST, CT from TP                                 BUF ---+ (gain choice, REF loaded from VSAT)
 column: fujev_bias (VBN, VBP, VCASN from the reference current, always on, shared by 120 rows)
         fujev_vsat (dark reference pixel with a fixed charge from STEP, buffered onto VSAT while ENRD is high)
```

| Block | File | Contents |
|---|---|---|
| Front end | cells/fujev_frontend.spice | TX, RST and OVF transmission gates, CS, FD top-up and test capacitors, anti-blooming clamp, SF1 with a sink gated in its own current |
| Memory | cells/fujev_memory.spice | SMP1 and SMP2, CS1 and CS2, memory buffer SF2 with one input device per capacitor, selected in the drains, its source gated in its own current |
| Subtractor | cells/fujev_subtractor.spice | C1 = C2 = 90 fF, cascoded NMOS common-source amplifier over a diode (V* referred to VSS), 100 fF OUT load, CMOS reset switch PHI1 |
| Comparator | cells/fujev_comparator.spice | input select, CREF, VSAT load, five-transistor OTA with a CMOS auto-zero switch and dummies and a small capacitor from its output to REF, AC-coupled auto-zeroed inverter with a dummy on its input, level shifter; AZ_N and SAT_N made inside from AZ and SAT |
| Core | cells/fujev_core.spice, layout/fujev_core.tcl | subtractor and comparator, drawn in Magic with C1 and C2 in a common-centroid array |
| Latches | cells/fujev_latches.spice | UP, DN, GAIN and GAIN_PREV, memory selection |
| Pixel | cells/fujev_pixel.spice | the blocks above with estimated wire loads |
| Column bias | cells/fujev_bias.spice | mirror masters for VBN, VBP and VCASN, always on |
| VSAT reference | cells/fujev_vsat.spice, cells/fujev_vsat_buffer.spice | one per column: a shielded front end and memory whose test capacitor takes a fixed charge from STEP, and a unity-gain buffer onto the VSAT line while ENRD is high |
| Pixel model | model/fujev_pixel_model.sv | real-number model of one pixel, with its parameters from block runs at each corner |
| Frame sequencer | rtl/fujev_sequencer.sv, flow/ | drives the pixel lines of the array from a 10 MHz clock and decodes each frame's events, on sky130_fd_sc_hd |

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/core.toml` and `signoff run signoff/fujev.toml`) in a clean clone of commit aa56d85. "Extracted core" means the subtraction amplifier and comparator extracted from their layout (capacitance only) with the other blocks as schematics with estimated wire loads. Every pixel-level bench carries the column's other 119 pixels on the shared lines. The corners are tt (1.8 V and 3.3 V, 27 C), ss_cold (1.62 V and 2.97 V, 0 C) and ff_hot (1.98 V and 3.63 V, 70 C).

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Frame-difference gain | 0.9 to 1.1 V/V | 0.988 | 0.987 (ff_hot) | extracted core | met, in both configurations |
| Offset sigma, 30 mismatch samples | at most 5 mV | 0.56 | tt only | extracted core | met |
| S2/S1 full-scale charge | at least 10 | 17.2 | 16.5 (ss_cold) | extracted core | met, in real 1 ms frames |
| Drift of the stored frame in 1 ms | at most 4 mV | 0.127 | 0.311 (ff_hot) | extracted core | met, and OUT - REF at the strobe drifts 0.356 mV at ff_hot |
| Frame-difference noise | at most 1.5 mVrms | 1.26 | tt only | extracted core for the sampled terms, schematic copies for .noise | met |
| Power at 1000 frames a second | at most 1 uW | 0.176 | tt only | extracted core | met, with one 120th of the column |
| Test mode, wrong events | 0 | 0 | 0 at every corner | extracted core | met |
| Scene, wrong events | 0 | 0 | tt only | extracted core | met |
| Frames, wrong events | 0 | 0 | 0 at every corner | extracted core | met, in real 1 ms frames with a saturated pair |
| Subtractor phase margin | at least 60 deg | 95.2 | 93.3 (ss_cold) | extracted core | met |
| Comparator phase margin | at least 60 deg | 86.8 | 86.3 (ff_hot) | extracted core | met |
| S1 settled before SMP1 opens | at most 0.5 mV | 0.000 | 0.004 (ff_hot) | extracted core | met |
| BUF settled before STB_UP | at most 0.5 mV | 0.013 | 0.018 (ff_hot) | extracted core | met |
| VBP at STB_UP against the store | at most 0.25 mV | 0.104 | 0.109 (ss_cold) | extracted core | met |
| Core DRC, LVS, gain alone | zero errors, a match, 0.9 to 1.1 | PASS | 0.987 (ff_hot) | extracted core | met (signoff/core.toml) |
| Model against transistors | at most 3 mV | 0.384 | 0.687 (ff_hot) | model, against the pixel with the extracted core | met |
| Sequencer bench failures | 0 | 0 | tt only | RTL with the model in Icarus | met |
| Unknown outputs after reset | 0 | 0 | tt only | RTL in Icarus | met |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 57.40 | worst of both | routed sequencer | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.111 | worst of both | routed sequencer | met |
| Routing violations | 0 | 0 | once | routed sequencer | met |
| Dynamic range (stretch) | at least 80 dB | 79.9 | tt only | model | not met, listed in `signoff/pending` |
| False events in 300 draws (stretch) | at most 1% | 0 | tt only | model | met |

The three settling rows are the project's own, added for the column. Both configurations ended with SIGNOFF PASS in that run, with the four planted faults (the small feedback capacitor, the half-size overflow capacitor, the missing C1 unit in the layout and the swapped decode in the sequencer) each caught. Each block's shortest bench was also run once at the crossings of the specification's ranges (doc/crossings.md), outside CI. Every row held there except that at ff with high resistors and capacitors S1 bends just before VSAT, so fullscale gives no ratio, which is listed in `signoff/pending`. Test mode and the frame sequence were run over ten mismatch seeds at tt (doc/mismatch.md), with no wrong event. Both documents were made again with the circuits and levels of commit aa56d85.

Every figure not met and every part not built yet is listed in `signoff/pending`, which the test command prints. doc/datasheet.md has the operating levels, the frame timing, the tester procedure and the per-corner figures, and doc/design_review.rst the findings of the plan's review with the bench that covers each.

## Commands

```
make sim          # the long scene at tt, with each frame's decoded event beside the expected one
make test         # the script tests, then signoff run on every configuration in signoff/
make layout       # draw the core in Magic into build/layout/fujev_core.gds
make column-load  # write the column's other pixels as one load copy, build/column_load.spice
make crossings    # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
make mc           # test mode and the frame sequence over ten mismatch seeds, into doc/mismatch.md
make plots        # the datasheet plots
```

The command benches run outside ngspice decks: `tclsh scripts/model.tcl` (the model bench, under signoff, which sets its corner), `tclsh scripts/sequencer.tcl` (the sequencer's bench and reset test in Icarus) and `tclsh scripts/flow.tcl` (the stock OpenROAD flow on the sequencer, then its timing at the slow and fast corners).

`make test` is what CI runs (`.ci/run`). It took 24 minutes on 8 cores in a clean clone with an empty HOME.

## Tools

The project needs ngspice 45, Magic 8.3 with the sky130A kit under `PDK_ROOT`, Tcl 8.6 with tcllib and GNU make. The model and the sequencer need Icarus Verilog 13 and Verilator (for lint), and the flow needs OpenROAD-flow-scripts under `FLOW_HOME` with its OpenROAD and Yosys. The plot of the drawn core needs KLayout's Python module ($PYTHON_EXE), because Tcl has no headless layout renderer here. It also needs `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the Magic Tcl script that draws the core, and the script that plots it |
| benches/ | one ngspice testbench per figure, the model bench's block decks in benches/model/, the configurations of the crossings and mismatch runs, and benches/lib/ with the photodiode model, operating levels, frame drive, column bias wire and reference, pixel testbed and frame readout |
| model/ | the pixel's real-number SystemVerilog model |
| rtl/ | the frame sequencer in synthesisable SystemVerilog |
| tb/ | the model's bench, the sequencer's self-checking bench and its reset test |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer |
| scripts/ | the model, sequencer and flow benches, event decode, mismatch statistics, plots, the column load copy and the corner tables, in Tcl |
| signoff/ | the sign-off configurations of the pixel and the drawn core, the locked limits and the pending list |
| tests/ | script tests, their cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, failure notes and plots |
