# Fujev

Fujev is a global-shutter frame-difference event pixel for SKY130, for always-on vision chips that wake a processor only when something moves. It is a 4T pixel with a lateral overflow integration capacitor (LOFIC), read at a high gain (S1, the floating diffusion alone) and a low gain (S2, the diffusion with the 100 fF overflow capacitor), stored in an in-pixel analog memory and differenced against the previous frame inside the pixel. A comparator decides ON and OFF events against a 12 mV threshold and chooses the gain of each frame with about 20 mV of hysteresis at BUF, against a VSAT level that a dark reference pixel in each column sets a fixed charge below S1's dark level, and latches hold the result, which each pixel puts on four precharged column lines through a row select while the sequencer scans the rows. Every analog node runs on the 3.3 V supply in g5v0d10v5 devices and the latches run on 1.8 V. The readout is power-gated between frames.

The IP is hand-written SPICE in `cells/`, one block a file, simulated with the kit's models in ngspice. The family of pixels that Fujev belongs to is described in "CDS Free Frame Differencing Event Vision Pixel with Lateral Overflow Capacitor for Dynamic Range Extension" (Jaklin, García-Lesta, López, Brea), section II, and in "Global Shutter CMOS Vision Sensors and Event Cameras for On-Chip Dynamic Information" (the same group, 2023).

```
 light -> PD --TX--> FD --SF1--SMP1/SMP2--> CS1, CS2 --SF2--> BUF --C1--> X --[amplifier]--> OUT --+--> OTA --> inverter --> latches --> UP DN GAIN GAIN_PREV
                      |                      (memory)    ^ SEL1/SEL2      C2 from OUT, PHI1 X-OUT   |      ^ REF on CREF (VTH)
                    OVF--CS 100 fF, RST to VRST, CT from TP                                 BUF ---+ (gain choice, REF loaded from VSAT)
 column: fujev_bias (VBN, VBP, VCASN from the reference current, always on, shared by 120 rows)
         fujev_vsat (dark reference pixel with a fixed charge from STEP, buffered onto VSAT while ENRD is high)
         fujev_readout (precharge and sense of the UP, DN, GAIN and GAIN_PREV lines, read one row at a time)
```

| Block | File | Contents |
|---|---|---|
| Front end | cells/fujev_frontend.spice | TX, RST and OVF transmission gates, CS, FD top-up and test capacitors, anti-blooming clamp, SF1 with a sink gated in its own current |
| Memory | cells/fujev_memory.spice | SMP1 and SMP2, CS1 and CS2, memory buffer SF2 with one input device per capacitor, selected in the drains, its source gated in its own current |
| Subtractor | cells/fujev_subtractor.spice | C1 = C2 = 90 fF, cascoded NMOS common-source amplifier over a diode (V* referred to VSS), 100 fF OUT load, CMOS reset switch PHI1 |
| Comparator | cells/fujev_comparator.spice | input select, CREF, VSAT load, five-transistor OTA with a CMOS auto-zero switch and dummies and a small capacitor from its output to REF, AC-coupled auto-zeroed inverter with a dummy on its input, level shifter; AZ_N and SAT_N made inside from AZ and SAT |
| Core | cells/fujev_core.spice, layout/fujev_core.tcl | subtractor and comparator, drawn in Magic with C1 and C2 in a common-centroid array |
| Latches | cells/fujev_latches.spice | UP, DN, GAIN and GAIN_PREV, each pulling its column line low through a row select, and memory selection |
| Pixel | cells/fujev_pixel.spice | the blocks above with estimated wire loads |
| Column bias | cells/fujev_bias.spice | mirror masters for VBN, VBP and VCASN, always on |
| Column readout | cells/fujev_readout.spice | one per column: precharge of the four column lines and a static sense of each |
| VSAT reference | cells/fujev_vsat.spice, cells/fujev_vsat_buffer.spice | one per column: a shielded front end and memory whose test capacitor takes a fixed charge from STEP, and a unity-gain buffer onto the VSAT line while ENRD is high |
| Pixel model | model/fujev_pixel_model.sv | real-number model of one pixel, with its parameters from block runs at each corner |
| Frame sequencer | rtl/fujev_sequencer.sv, flow/ | drives the pixel lines of the array from a 10 MHz clock, scans the rows after the store and decodes each pixel's event with its row and column, on sky130_fd_sc_hd |

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/core.toml` and `signoff run signoff/fujev.toml`) in a clean clone of commit 939aeb5 with an empty HOME. "Extracted core" means the subtraction amplifier and comparator extracted from their layout (capacitance only) with the other blocks as schematics with estimated wire loads. Every pixel-level bench carries the column's other 119 pixels on the shared lines (their latches as a stand-in of the gates and line stacks that reach a shared line), the column's VSAT reference and its readout, and takes its frame drive from the sequencer's RTL through the generated benches/lib/drive.spice and one line driver a column. The corners are tt (1.8 V and 3.3 V, 27 C), ss_cold (1.62 V and 2.97 V, 0 C) and ff_hot (1.98 V and 3.63 V, 70 C).

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Frame-difference gain | 0.9 to 1.1 V/V | 0.988 | 0.987 (ff_hot) | extracted core | met, in both configurations (the core's on the memory and core alone) |
| Frame-difference gain, short check | 0.9 to 1.1 V/V | 0.988 | 0.987 (ff_hot) | extracted core | met |
| Offset sigma, 30 mismatch samples | at most 5 mV | 0.29 | tt only | extracted core | met (mean -0.62 mV) |
| S2/S1 full-scale charge | at least 10 | 35.0 | 31.6 (ss_cold) | extracted core | met, in real 1 ms frames |
| Drift of the stored frame in 1 ms | at most 4 mV | 0.055 | 0.252 (ff_hot) | extracted core | met |
| Frame-difference noise | at most 1.5 mVrms | 1.23 | tt only | extracted core for the sampled terms, schematic copies for .noise | met |
| Power at 1000 frames a second | at most 1 uW | 0.215 | tt only | extracted core | met, with one 120th of the column's bias, VSAT reference and lines, and the pixel's read |
| Test mode, wrong events | 0 | 0 | 0 at every corner | extracted core | met |
| Scene, wrong events | 0 | 0 | tt only | extracted core | met, with S1 dithered inside the gain hysteresis while the pixel reads S2 |
| Frames, wrong events | 0 | 0 | 0 at every corner | extracted core | met, in 16 real 1 ms frames with a saturated pair and sub-threshold steps after each gain change |
| UP threshold at BUF | 9 to 15 mV | 11.36 | 10.95 (ss_cold) | extracted core | met in the threshold bench's 50 us frames, each bracket within 0.5 mV |
| DN threshold at BUF | 9 to 15 mV | 11.75 | 11.53 (ss_cold) | extracted core | met in the threshold bench's 50 us frames, each bracket within 0.5 mV, and lower in 1 ms frames (signoff/pending) |
| Gain hysteresis at BUF | at least 10 mV | 21.0 | 18.4 (ff_hot) | extracted core, from the model bench's search | met (32.6 at ss_cold) |
| S1 over S2 conversion gain | at least 7.5 | 8.82 | 8.48 (ss_cold) | schematic | met |
| Subtractor phase margin | at least 60 deg | 95.0 | 93.2 (ss_cold) | extracted core | met |
| Comparator phase margin | at least 60 deg | 90.4 | 89.7 (ff_hot) | extracted core | met |
| VSAT buffer phase margin | at least 60 deg | 92.9 | 92.7 (ff_hot) | schematic | met |
| S1 settled before SMP1 opens | at most 0.5 mV | 0.001 | 0.032 (ff_hot) | extracted core | met, worst of the frames bench's judged frames lit below 30 fC |
| BUF settled before STB_UP | at most 0.5 mV | 0.011 | 0.011 (tt) | extracted core | met, worst of the frames bench's judged frames |
| VBP at STB_UP against the store | at most 0.25 mV | 0.096 | 0.106 (ss_cold) | extracted core | met, worst of the frames bench's judged frames |
| Row read time, 120-row lines at the 90 um pitch | at most 200 ns | 39.1 | 49.9 (ss_cold) | schematic | met, four 1 bits, the other 119 rows leaking |
| High line's margin over the sense's trip point | at least 0.5 V | 0.97 | 0.87 (ss_cold) | schematic | met |
| Readout errors and latch states lost | 0 | 0 | 0 at every corner | schematic | met |
| Forward current into a VDDH well, supplies ramped | at most 100000 pA | 16788 | 36301 (ff_hot) | extracted core | met |
| Core DRC, LVS, gain alone | zero errors, a match, 0.9 to 1.1 | PASS | 0.987 (ff_hot) | extracted core | met (signoff/core.toml) |
| Model against transistors | at most 3 mV | 0.82 | 1.65 (ff_hot) | model, against the pixel with the extracted core | met |
| Sequencer bench failures | 0 | 0 | tt only | RTL with the model on a 4 x 4 array in Icarus | met |
| Unknown outputs after reset | 0 | 0 | tt only | RTL in Icarus | met |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 56.65 | worst of both | routed sequencer, 8 x 16 | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.111 | worst of both | routed sequencer, 8 x 16 | met |
| Routing violations | 0 | 0 | once | routed sequencer | met |
| Dynamic range (stretch) | at least 80 dB | 79.99 | tt only | model | missed by 0.01 dB (signoff/pending) |
| False events in 300 draws (stretch) | at most 1% | 0 | tt only | model | met |

The short gain check, threshold, hysteresis, conversion, VSAT buffer, three settling rows, the three readout rows and the power-sequence row are the project's own. In that run signoff/core.toml and signoff/fujev.toml both ended SIGNOFF PASS, and each planted fault was caught (the core's layout fault, and the feedback capacitor, overflow capacitor and sequencer faults of signoff/fujev.toml).

The column bench (benches/column.sp, `make column`) is the whole circuit's run: six real pixels at rows 0, 23, 47, 71, 95 and 119 of a 120-row column under different light, the other rows as two load copies, half dark and half lit at twice S2's full scale, in six real 1 ms frames, with the sequencer's RTL running inside ngspice through d_cosim and Icarus. The RTL drives every line through the column's line drivers, scans all 120 rows through the column lines and the readout after each store, and reports each row's event, which scripts/column_events.tcl judges: every real row against its expected event in frames 2 to 5 and every other row against none. In `signoff sim benches/column.toml column` at tt, ss_cold and ff_hot on 939aeb5 (the command that `make column` runs; schematic blocks with the extracted core), every real row's event in frames 2 to 5 was right and no other row reported one (column.errors 0 at all three corners), a dark pixel's reset level moved by at most 1 uV when half of the column lit up beyond S2's full scale, and S1, BUF and VBP settled to at most 0.061, 0.012 and 0.131 mV (ss_cold, tt and ss_cold) against 0.5, 0.5 and 0.25 mV. On 2941151, where the dithered pixel entered S2 with a step of 2.35 fC, it reported OFF at tt and ff_hot, which was the right event for that light (doc/failures/column-dither-entry-step.md). It takes 32 to 47 CPU-minutes a corner, so it is not part of CI, which keeps the same cases in the single-pixel frames and scene benches on the drive generated from the same RTL (listed in `signoff/pending`).

The gain decision starts from REF loaded from VSAT, where the OTA's balance is not the one stored at V*, and the OTA's output-to-REF capacitor divides any later move of REF, the hysteresis step among them, by one plus its loop gain. The model bench therefore searches both flips on the core at each corner: strobe A flips 11.2, 3.3 and 17.2 mV below VSAT at BUF at tt, ss_cold and ff_hot, and the hysteresis is 21.0, 32.6 and 18.4 mV (run of 939aeb5) with the hysteresis step at 80 mV on VTH (doc/failures/comparator-gain-hysteresis-loop.md). The model decides the gain with these flips.

make crossings (run on 2c1e409, doc/crossings.md, schematic blocks with the extracted core) meets every row at all seven crossings but one, with each run's own checks held: S2/S1 30.2 to 41.5, S1's window 2.11 to 5.00 fC, UP 10.16 to 12.66 mV and DN 10.22 to 14.19 mV in the threshold bench's 50 us frames, no wrong event in test mode or in the frames bench, S1, BUF and VBP settled within 0.020, 0.013 and 0.106 mV, a row read in 34 to 50 ns with a high line 0.83 V or more above the sense's trip point. The miss: while VDDH falls in 10 us at ss, 70 C and low supplies, VCASN stands 0.72 V above it and the bias's XMP2 drain junction carries 101.5 nA, over the power-sequence row's 100 nA (listed in `signoff/pending` with the held lines' cause). At the four corners with one supply high and the other low it runs the threshold and test-mode benches: UP 9.73 to 13.09 mV and DN 10.22 to 11.99 mV, and test mode right at all four, so in the threshold bench's 50 us frames the inverter dummy's take-back, which follows VDD while the charge it cancels follows VDDH, keeps the threshold within 12 +- 3 mV (R34 in doc/design_review.rst). In that bench UP at fs, 70 C, VDD high and VDDH low is the lowest, 0.73 mV above the row's 9 mV. In the sequencer's 1 ms frames, with the column wires on the lines, DN is lower, and DN, not UP, has the least margin. It falls below 9 mV at 70 C with VDDH low, at ss with VDD low and at fs with VDD high, in decks that are not among the project's benches (listed in `signoff/pending`, datasheet Limitations). The record before, on 9faa520, ran the same benches but frames and power_sequence, on the hand-written drive, with UP 10.15 mV there. An earlier record, on 97cd397, had DN at 8.23 mV at ss, 70 C and low supplies, which moving STB_DN later mended (R30). make mc (run on d38833a, before that change to STB_DN, doc/mismatch.md) gives no wrong event in test mode or frames over ten mismatch seeds at tt, with UP 11.31 to 11.68 mV and DN 10.16 to 11.44 mV.

Every figure not met and every part not built yet is listed in `signoff/pending`, which the test command prints. doc/datasheet.md has the operating levels, the frame timing, the tester procedure and the per-corner figures, and doc/design_review.rst the findings of the plan's review with the bench that covers each.

## Commands

```
make sim          # the long scene at tt, with each frame's decoded event beside the expected one
make test         # the script tests, then signoff run on every configuration in signoff/
make layout       # draw the core in Magic into build/layout/fujev_core.gds
make column-load  # write the column's other pixels as one load copy, build/column_load.spice
make crossings    # each block's shortest bench at the crossings of the ranges, into doc/crossings.md
make column       # the whole column with the sequencer's RTL inside ngspice, at tt, ss_cold and ff_hot
make contrast     # the model bench at three corners and the smallest reported step of light, doc/plots/contrast.png
make line-loads   # each shared line's load per pixel, for the datasheet's line table
make mc           # test mode, the threshold search and the frame sequence over ten mismatch seeds, into doc/mismatch.md
make plots        # the datasheet plots
```

The command benches run outside ngspice decks: `tclsh scripts/model.tcl` (the model bench, under signoff, which sets its corner), `tclsh scripts/sequencer.tcl` (the sequencer's bench and reset test in Icarus) and `tclsh scripts/flow.tcl` (the stock OpenROAD flow on the sequencer, then its timing at the slow and fast corners).

`make test` is what CI runs (`.ci/run`). CI's budget is 200 CPU-minutes on a machine on which the calibration run (the frame-difference gain bench at tt, kept outside the project with its README) takes 161 CPU-seconds, scaled by that run's time on the machine at hand. On this machine the calibration run took 83.5, 78.9 and 78.0 CPU-seconds just before the run of 939aeb5 above, a mean of 80.1, so the budget here is 99.6 CPU-minutes. That run, on 8 cores in a clean clone with an empty HOME and nothing else running, took 96.7 CPU-minutes (user and system time of every process, from /usr/bin/time -v) and 13.7 minutes of wall time: within the budget by 3%. A second clean-clone run, of 566895a, where only the docs, the pending list and make crossings had changed, took 85.2 CPU-minutes and 12.0 minutes with every figure in values.csv equal, so the machine's own spread between runs is about 12% and the margin is less than it (listed in `signoff/pending`). On 2 cores it would need at least 48 minutes of wall time (CI was not run on 2 cores). A clean-clone run of 370f127, where only the documents and the pending list had changed, on a slower machine with 8 cores, on which the calibration run took 234.1, 211.9 and 281.2 CPU-seconds just after it (a mean of 242.4 and a budget of 301.1 CPU-minutes), took 270.6 CPU-minutes and 37.0 minutes of wall time, 10% under that budget, with SIGNOFF PASS on both configurations and each worst-corner figure of signoff/fujev.toml equal to the results table's at the table's precision (the core configuration's figures were not compared). On 2 cores of that machine it would need at least 135 minutes, more than CI's 120. The ngspice runs took 89.4 of the 96.7 CPU-minutes: the model bench 25.1 (three corners, with the ten offset seeds and the noise draws at tt), frames 19.0, fullscale 16.3, threshold 7.2, the scene 5.5, test_mode 4.4, the 30 offset samples 3.2, fd_gain 2.9 (of which the core's own 0.3), noise 2.1, power 1.6 and the rest 2.1; the flow, Icarus, Magic and the script tests the other 7.3. Each bench's budget is beside it in signoff/fujev.toml, and doc/design_notes.md gives the figures at tt before and after each change that made a bench faster.

## Tools

The project needs ngspice 45, Magic 8.3 with the sky130A kit under `PDK_ROOT`, Tcl 8.6 with tcllib and GNU make. The model and the sequencer need Icarus Verilog 13 and Verilator (for lint), and the flow needs OpenROAD-flow-scripts under `FLOW_HOME` with its OpenROAD and Yosys. The plot of the drawn core needs KLayout's Python module ($PYTHON_EXE), because Tcl has no headless layout renderer here. It also needs `signoff`, the sign-off command installed on the machine, which runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the Magic Tcl script that draws the core, and the script that plots it |
| benches/ | one ngspice testbench per figure, the model bench's block decks in benches/model/, the configurations of the crossings, mismatch, column and line-load runs, and benches/lib/ with the photodiode model, operating levels, the frame drive generated from the RTL, the column's line drivers and wires, the latches' stand-in for the column load, the column bias and reference, the pixel testbed and the frame readout |
| model/ | the pixel's real-number SystemVerilog model |
| rtl/ | the frame sequencer in synthesisable SystemVerilog |
| tb/ | the model's bench, the sequencer's self-checking bench on a 4 x 4 array and its reset test, the bench that records the RTL's frame for the drive generator, and the wrapper that runs the RTL inside the column bench |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer |
| scripts/ | the model, sequencer and flow benches, the drive generator, event decode for the pixel and the column, mismatch statistics, plots and the contrast search, the column load copy and the corner tables, in Tcl |
| signoff/ | the sign-off configurations of the pixel and the drawn core, the locked limits and the pending list |
| tests/ | script tests, their cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, failure notes and plots |
