Design review
=============

The plan was reviewed before any design work by readers who had no part in it, and the first cut again afterwards. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan added cases S1 and S2. The table gives each finding, its severity, the fix that the design carries and the bench that covers it. Results are from the schematic at the corners that the bench runs, in the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - An 8 x 8 um photodiode (24 fF) holds 22 fC, more than FD's window, so the transfer at 0 ends in charge sharing and S2 loses charge from 10 to 24 fC.
     - Breaks noise, full scale and function
     - A 4 x 4 um bench photodiode (11 fF), Cfd near 12 fF with a 7.6 fF MIM on FD, a lower overflow barrier level and a second transfer after OVF closes.
     - fullscale prints S2's linearity through the S1 window at every corner: S2 linearity 0.43, 0.51 and 1.40% at tt, ss_cold and ff_hot, and S2/S1 full scale 28.0, 25.2 and 33.6
   * - R2
     - The photodiode's transfer noise sqrt(kT Cpd) was left out of the noise budget.
     - Breaks the noise row
     - Smaller photodiode and larger FD, and the term is printed.
     - noise prints each term, all finite and positive: at tt FD 0.69, photodiode transfer 0.66, memory 0.28, followers 1.17, amplifier reset 0.30 and amplifier 0.55 mV, 1.66 mVrms in total, which misses the row (pending)
   * - R3
     - A test pulse after reset lands on FD+CS, and levels 0, +25, -25, 0 give +25, -50 and +25 mV.
     - Breaks the test-mode row
     - TP steps between the transfer and SMP1 with OVF off, test mode leaves out the transfer, and the levels are 0, 0, +a, 0, 0.
     - test_mode at every corner, printing the BUF steps: no wrong event at any corner, with BUF steps of +24.9 and -25.0 mV at tt, +25.8 and -25.8 at ss_cold, +23.0 and -23.0 at ff_hot
   * - R4
     - NMOS switches on SAT lines cannot pass 2 to 2.6 V at ss_cold, so the gain choice becomes a coin toss.
     - Breaks function at ss_cold
     - Every switch above 1.5 V is PMOS or CMOS on a 0/VDDH line. The comparator's input selects are CMOS, because a PMOS alone lacks drive at BUF's low end.
     - frames at every corner, with a darker step in S1 and a gain change: no wrong event at any corner, including the darker S1 step and both gain changes
   * - R5
     - Auto-zero stores the OTA offset at V*, but a direct inverter decides at its own trip point, so a zero step fires at ff_hot.
     - Breaks the test-mode row at ff_hot
     - The inverter is AC-coupled through 20 fF and auto-zeroed input to output, opening after the OTA, and REF's input device is small.
     - test_mode zero step at every corner, offset mean: the zero step gives no event at any corner, and the offset mean is 0.30 mV
   * - R6
     - ngspice's default gmin across every junction leaks 0.55 pA into X, 6 mV in 1 ms.
     - Breaks drift and test mode in simulation
     - The configuration sets gmin=1e-15, and drift prints the leakage it implies on X and on REF.
     - drift at every corner: 0.018, 0.030 and 0.029 mV, with 1.6, 2.7 and 2.6 fA into X and 27, 25 and 135 fA onto REF
   * - R7
     - With no hysteresis a pixel at VSAT changes gain on a third of its frames, each change an event.
     - Breaks function (events with nothing moving)
     - Two SAT strobes, the second with REF raised 20 mV, chosen by GAIN_PREV.
     - scene dithers S1 about VSAT while the pixel reads S2: S1 alternates between 3.5 mV above and 12 mV below the loaded REF for four frames, with no event at tt
   * - R8
     - The photodiode's subthreshold tail gives image lag, so a 15 mV OFF after a bright frame is missed.
     - Breaks function for steps of 12 to 22 mV
     - Flushed reset (reset line at 1.0 V with TX high, then VRST) and a reset pulse of 0.1 us.
     - scene has a 19 mV OFF step right after a bright S1 frame: decoded OFF at tt, and fullscale shows -0.68 mV of lag after 200 fC at tt
   * - R9
     - The auto-zero switch's own injection raised REF by 5 to 6 mV.
     - Degrades margin
     - CMOS switch with half-size dummies on the REF side.
     - offset prints each sample and its mean, test_mode zero step: mean 0.30 mV and sigma 0.10 mV over 30 samples at tt, and no event for the zero step
   * - R10
     - A column bias that runs all the time costs 2 to 3 uW per pixel.
     - Breaks the power row as measured
     - Every master leg is gated with ENFE or ENRD, and the reference mirror stops when the column switch opens.
     - power counts one whole gated column bias: 0.153 uW at tt
   * - R11
     - A PMOS overflow switch is in subthreshold at the bottom of the FD+CS range at ss_cold.
     - Breaks function at S2 full scale
     - OVF and RST are transmission gates.
     - fullscale at ss_cold: S2 full scale 150 fC and linearity 0.51% at ss_cold
   * - R12
     - A fully-on nfet_g5v0d10v5 in a read path makes .noise read low or nan.
     - Undermines the noise row
     - Current sources are gated at their gates. The noise bench holds its DC levels with weakly conducting switches and noiseless resistors, so no fully-on thick-oxide NMOS sits in a .noise path.
     - noise, every term finite and positive: all six terms finite and positive at tt
   * - R13
     - VRST left 0.23 V for the memory buffer at ss_cold.
     - Degrades margin
     - VRST is 2.6 V. BUF in darkness stays at least 0.42 V below VDDH at ss_cold.
     - test_mode and fullscale at ss_cold: no wrong event at ss_cold, and BUF in darkness is 2.44 V (S1) and 2.54 V (S2) against 2.97 V
   * - S1
     - VDDH falls 7 mV between two static frames. A PMOS amplifier on VDDH moves V* with it, and the charge on X gives 14 mV at OUT, an OFF in every pixel and an ON when the supply recovers.
     - Breaks function (events with nothing moving)
     - The amplifier's input, cascode and well and the cascode bias run from VAMP, a steady 2.8 V line like VRST, so V* no longer follows VDDH.
     - frames drops VDDH by 7 mV between two static frames and restores it between the next two, at every corner: no event across either step at any corner
   * - S2
     - The first gain decision after power-up comes before any auto-zero, so the second frame decodes a false event from a stuck comparator.
     - Breaks function in the first frames
     - The first two frames after power-up are discarded. test_mode starts with an extra frame at TP = 0 and requires GAIN = GAIN_PREV = S1 in each decided frame. The sequencer, when built, must discard two frames.
     - test_mode and every frame bench discard two frames, and the frame benches show the false event in frame 1: frame 1 after power-up does decode a false event in the frame benches, and the decided frames are all right

Review of the departures
------------------------

The departures of the first cut from the plan, listed in the design notes, were reviewed in the same way by a reader with no part in them, who had only the specification, the plan and the departures, and worked the cases by hand and with one-device runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D1
     - V* follows VAMP one for one, and the charge on X turns a VAMP change between a store and the next decision into 2.0 to 2.2 times that change at OUT. A 6 mV change of VAMP gives an event in every pixel, so the case S1 moves from VDDH to VAMP.
     - Breaks function unless VAMP is held
     - VAMP must not change by more than 0.5 mV between a store and the next decision, and never exceed VDDH by more than 0.3 V. The datasheet states both. The source of VAMP (a regulator on VDDH with 0.17 V of headroom at ss_cold) and a bench that steps VAMP by the allowed change are not built. A reset level referred to VSS (NMOS-input amplifier, PMOS-input comparator) would remove the need.
     - Closed by the change for R19 below: the amplifier's reset level is referred to VSS and VAMP is gone
   * - D2
     - The VCASP master diode had its source on VAMP in a VDDH well, a p+ junction from VAMP to VDDH in every column that forward-biases when VAMP leads VDDH at power-up.
     - Breaks power-up, latch-up risk
     - The diode and its pull-up sit in their own well on VAMP, resized to w=0.42 l=10 for 1.5 to 1.7 V below VAMP. The datasheet gives the power-up order.
     - fd_gain and sub_loop rerun at every corner after the change: gain 0.998, phase margin 126 to 127 degrees. VAMP and VCASP are gone since R19, so the case no longer arises
   * - D3
     - SF1OUT parked at VDDH while SMP2 is still closed would pull CS2 by up to 226 mV, dependent on the signal.
     - Degrades S2
     - Already handled: SMP2 opens at 8.9 us and ENFE falls at 9.0 us, so the park follows the sample by 0.1 us. The sequencer must keep that order, which its pending entry says.
     - fullscale at every corner, S2 linearity under 1.5%
   * - D4
     - With TX at l=2 the transfer level is still 1.7 to 1.8 V, so FD+CS bottoms out near 1.75 V and S2's linear limit is about 100 fC at ff_hot, not 134 fC. Dynamic range on the model would then come to about 79 dB, under the 80 dB stretch row.
     - Degrades a stretch row
     - None yet. Row 3 holds (S2/S1 of 25 or more). A higher VTXH or a lower transfer level would extend S2.
     - fullscale: S2 full scale 101 fC at ff_hot, 126 fC at tt

Review of the first cut
-----------------------

The first cut (schematic, three corners) was read against the specification by a reader with no part in it, and run against a light sequence that the design had not been tuned to. Each finding has a failing case that was worked through or simulated. Results are from the run named in the README's results table; rows on the extracted core say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R14
     - Every pixel pulled the gates of its current sources to a rail while gated, so at each wake-up a column of 480 pixels put about 5 pC on VBN and 3 pC on VBP, which 0.3 uA masters restore in 10 to 17 us. The testbed hid it with one pixel on the column wire.
     - Breaks function above about 35 rows
     - The masters run all the time, VBN and VBP at 1.2 uA in four copies of the pixel device. Every pixel current source keeps its gate on its line and is gated in its own current (thin-oxide NMOS in the sources of SF1's sink, the OTA's tail and the amplifier's diode, PMOS switches beside the memory buffer's and the amplifier's sources), and dummies cancel the charge that is left. The column is 120 rows at a 75 um pitch, and every shared line in the testbed carries the other 119 pixels.
     - settling at every corner, frames and power with the loaded column: S1 moves at most 0.003 mV in the last 0.5 us before SMP1 opens, BUF at most 0.012 mV before STB_UP, and VBP differs by at most 0.11 mV between STB_UP and the store, at every corner. frames decides every frame right at every corner with the loaded column, and power counts 0.077 uW of the column's share at tt
   * - R15
     - The 70 C dark current (about 2 pA, 2 fC in a real 1 ms frame) filled most of S1's window at ff_hot, so a 0.9 fC OFF step decided in S2 was 7.7 mV and missed. The 100 us frames of the benches counted a tenth of it.
     - Breaks function at 70 C
     - fullscale and frames integrate real 1 ms frames at every corner. VTXL is 0.9 V, so the photodiode holds about 10 fC, and VSAT is 1.93 V, which puts S1's switch point under its full well at ss_cold and above the dark pedestal at ff_hot.
     - fullscale prints S1's window at every corner, frames decides a 0.9 fC OFF step in S1: S1's window of light above darkness is 6.75, 8.79 and 1.99 fC at tt, ss_cold and ff_hot, S2/S1 is 16.4 or more, and frames decides the 0.9 fC OFF step right at every corner
   * - R16
     - drift reported OUT alone after the decision, while the decision sees OUT - REF at STB_UP, and REF leaked 135 fA at ff_hot.
     - Undermines row 4 and the model
     - drift also prints decision_drift_mv, the change of OUT - REF at the STB_UP instant over the same gated millisecond. The auto-zero switches are l=1 for less leakage onto REF.
     - drift at every corner, on the extracted core: decision_drift_mv is 0.075, 0.186 and 0.336 mV at tt, ss_cold and ff_hot
   * - R17
     - At twice S2's full scale FD and the photodiode forward-biased, BUF sat at the bottom of its range still settling between decision and store, a static saturated pixel decoded ON at ff_hot, and the tt transient stopped with 'timestep too small'.
     - Breaks function
     - An NMOS anti-blooming clamp from the reset line to FD, gate on VAB at 1.8 V, holds a saturated FD at 0.9 to 1.1 V. The sampling switches are l=1, so a saturated sample no longer leaks from the parked SF1OUT.
     - frames has a static pair at about 260 fC and a drop after it, at every corner: no event for the static pair and OFF for the drop at every corner, decided and stored BUF within 0.22 mV, and every transient runs to its end
   * - R18
     - The frame-difference noise estimate was 1.66 mVrms at tt, because the memory buffer and the amplifier added thermal noise over OUT's whole bandwidth.
     - Breaks row 5
     - A 100 fF MIM on OUT limits the bandwidth. sub_loop and the settling before each strobe were run again.
     - noise at tt with each term printed, sub_loop at every corner: 1.26 mVrms at tt with every term finite and positive, and phase margins of 93 to 95 degrees
   * - R19
     - The amplifier ran from a steady 2.8 V line that only the bench supplied, and OUT moved 2.1 times any change of it between frames.
     - Breaks the two-supply requirement
     - The amplifier is an NMOS input over a diode, so V* is referred to VSS and the IP needs no VAMP line and no regulator. No loop or self-biased block was added, so there is no start-up bench.
     - frames drops VDDH by 7 mV between two static frames and restores it, at every corner: no event across either step at any corner

Review of the signed-off pixel
------------------------------

The signed-off pixel (core drawn and extracted, model, sequencer and flow, three corners) was read by a reader with no part in it, with the question of how it behaves in an array and in use beyond its benches, and run against a light sequence kept from the design at eight corners. Each finding has a failing case worked from the netlists and the kit's device figures, or seen in a run. Results are from the run named in the README's results table unless a row names its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R20
     - UP, DN, GAIN and GAIN_PREV are always-on inverters with no row select, so 120 pixels on one column line short the supplies wherever they disagree.
     - Breaks use in any array
     - Each latch pulls its column line low through two NMOS in series (ROW, then the bit), so a dark, static pixel moves no line and no latch node touches a line. A readout in each column (cells/fujev_readout.spice) precharges and senses the four lines, and the sequencer scans the rows after the store, 0.3 us a row from 36 us, and decodes each pixel with its row and column.
     - readout at every corner, with the other 119 rows leaking onto the line (run of 939aeb5): read in 39.1, 49.9 and 34.4 ns at tt, ss_cold and ff_hot against 200 ns, the high line 0.97, 0.87 and 1.08 V above the sense's trip point, no wrong output and no latch state lost; at the seven crossings (make crossings on 2c1e409) 34 to 50 ns and 0.83 V or more. The column bench reads every row through the lines with the RTL's own decode (`signoff sim benches/column.toml column` on 939aeb5, outside CI): no wrong event in any real row and none in the other 114 rows at tt, ss_cold and ff_hot. The sequencer bench on a 4 x 4 array of model pixels: no failure
   * - R21
     - The shared lines are loaded as one column and driven as if each column had its own source. Over a 160 x 120 array the reset line carries about 2.2 nF, so the reset level would follow the array's light.
     - Breaks function at array scale unless the drive is stated
     - The datasheet gives each shared line's load per pixel, per column and per array, and the drive that every bench uses: one driver a column for each line, 1 kOhm with 20 ns edges, VRST's from VDDH (benches/lib/lines.spice). The column wires are estimated at the drawn 90 um pitch. The column bench runs half of the column's other rows lit beyond S2's full scale.
     - column bench at tt, ss_cold and ff_hot on 939aeb5 (outside CI, signoff/pending): a dark pixel's reset level moved by at most 1 uV when half of the column lit up at twice S2's full scale, and every row's event was right
   * - R22
     - The complementary pairs came from ideal, aligned sources. The auto-zero's dummy cancelled its switch's charge only if AZ_N turned the PMOS off before AZ fell, about 13 ns with 20 ns edges, and a lagging AZ_N left about 15 mV on REF. The first transfer rose on the same cycle as OVF opened.
     - Breaks function with a real driver
     - Every pair is made inside the pixel from one line. The comparator makes SAT_N and AZ_N with local inverters, with the auto-zero's PMOS dummy on a second, slower inverter so it turns on only after the switch is off. The front end makes RST_N and OVF_N with one inverter and drives each pair's NMOS through a second, so the PMOS always opens first and the NMOS's falling gate cancels its charge (doc/failures/frontend-complement-order.md). TX rises one 0.1 us cycle after OVF opens in the RTL, the benches' drive and the model, which counts a transfer within a cycle of OVF opening as a protocol error.
     - threshold, test_mode and frames at every corner, and the sequencer bench: thresholds within 12 +- 3 mV and no wrong event at any corner (README results); the sequencer bench 0 failures and 0 protocol errors, where the RTL with the old transfer timing gave 62
   * - R23
     - At ff_hot the photodiode's dark current gives about 134 electrons rms of shot noise a frame, and near the top of S1 at tt photon shot noise puts the threshold near 3 sigma, while no figure counted either.
     - Degrades function, false events in static scenes
     - The model draws photon and dark shot noise from its own seed. The model bench runs 2000 static 1 ms frames at five light levels and prints the threshold's margin in sigma and the false-event rate per pixel and frame. The datasheet states both and what you can do where the margin is small.
     - model at every corner, in the run behind the README: the worst margin is at the top of S1, 3.85, 4.59 and 2.59 sigma at tt, ss_cold and ff_hot, for 5.8e-5, 2.2e-6 and 4.8e-3 false events per pixel and frame; darkness keeps 7.85, 10.0 and 3.27 sigma
   * - R24
     - While run is low the pixel keeps integrating and the discard counter is not cleared, so the first frame after a pause reports every lit pixel.
     - Breaks function after any pause
     - While run is low the sequencer holds the pixel in reset (RST on at VRST, TX at VTXH, OVF on), and it discards two frames after every start from the hold.
     - sequencer bench with a 1.5 ms pause among lit pixels, and resets inside the row scan, between the gain strobes and late in the integration: no failure
   * - R25
     - The frame timing exists twice, in the RTL and in the benches' hand-written drive, and nothing checks that they agree.
     - Undermines every transistor row
     - The column bench runs the sequencer's RTL inside ngspice through d_cosim, so its lines, its row scan and its decode act during the transistor run. The other transistor benches take benches/lib/drive.spice, which scripts/drive.tcl writes from the RTL's simulation in Icarus, and the model's testbench drives the model from the RTL.
     - tests/drive.test fails when the committed drive differs from a fresh one, and every transistor bench in CI runs on the generated drive (the CI run of 939aeb5, SIGNOFF PASS). The column bench runs the RTL itself inside ngspice: on 939aeb5 at tt, ss_cold and ff_hot its events, decoded by the RTL, were all right. It is not run by CI, because it takes 32 to 47 CPU-minutes a corner (signoff/pending)
   * - R26
     - make crossings printed no S2/S1 at any crossing, while the pending list named only one. fullscale printed its figures only when every check held, and its runs may also have met signoff's time-out under 35 runs at once.
     - Undermines row 3 beyond the three corners
     - fullscale prints every figure it finds and names each failed check on a miss line, the corner table lists each run's misses, simulator errors and runs that printed nothing, make crossings clears its folder first, and fullscale has a 60-minute limit (doc/failures/fullscale-crossings-record.md).
     - make crossings on bd3376d, recorded in doc/crossings.md: S2/S1 30.2 to 41.6 and S1's window 2.11 to 5.00 fC at the seven crossings, every row met, with each run's own checks held and the corner table listing S1's window, switch and bend at each
   * - R27
     - A step of about 0.8 fC in S2 right after the change from S1 decoded ON at ff_hot. The coupled inverter's auto-zero switch lifted its input by 64 to 76 mV as it opened, so UP fired a few millivolts from balance.
     - Breaks function at a locked corner
     - A dummy on the inverter input driven from AZI_N through an inverter on VDD, CC raised from 20 to 52 fF, and 4.7 fF from the OTA output to REF so the OTA settles before the inverter stores its zero. The VTH steps were re-set for REF's new load (15.9 and 26.5 mV). doc/failures/comparator-inverter-switch-lift.md has the thresholds before and after.
     - threshold at every corner: UP 11.74, 11.34 and 11.49 mV and DN 11.74, 11.52 and 11.95 mV at tt, ss_cold and ff_hot, and frames with a sub-threshold step after each gain change decides every frame right at every corner (README results). make mc on d38833a over ten mismatch seeds at tt: UP 11.31 to 11.68 mV and DN 10.16 to 11.44 mV, and no wrong event in test mode or frames at any seed (doc/mismatch.md)
   * - R28
     - VSAT was one fixed level while S1's dark level moves by 0.77 V over the corners, so S1's window closed at fs, 70 C and high supplies and outran S1's full well at sf, 0 C and low supplies.
     - Degrades function, the high gain lost at one end
     - VSAT comes from a dark reference pixel in each column (cells/fujev_vsat.spice): a shielded front end and memory on the column's lines whose test capacitor takes a fixed charge from the STEP line, buffered onto the VSAT line while ENRD is high. VSAT then sits about 3.4 fC of light below S1's dark level at every corner (doc/failures/vsat-fixed-level.md, vsat-step-after-bend.md).
     - fullscale at every corner: S1's window 3.42, 4.87 and 2.31 fC and S2/S1 34.9, 31.6 and 36.6 at tt, ss_cold and ff_hot (README results). make crossings on bd3376d gave S1's window 2.11 to 5.00 fC and S2/S1 30.2 to 41.6 at the seven crossings, with the gain switching no later than S1's bend at each (doc/crossings.md). The gain decision at the loaded REF is R29
   * - R29
     - With VSAT from the dark reference the scene at tt decoded its last four frames wrong, where S1 dithers inside the gain hysteresis while the pixel reads S2, and the model bench missed its agreement row by 182 mV at ff_hot, where the transistors kept S1 at 1.1 of the model's window. A search on the core put strobe A's flip 7 to 17 mV below VSAT and the hysteresis at 5 to 7 mV instead of 20: while LOAD_N holds REF the OTA runs open loop, and once REF floats the 4.7 fF from the OTA's output to REF (R27) divides any later move of REF, VTH's hysteresis step among them, by one plus that loop's gain.
     - Degrades function, gain changes with nothing moving near the switch
     - dhys raised from 26.5 to 80 mV on VTH. The model bench searches both flips on the core at each corner's VSAT (benches/model/gain.sp), the model decides the gain with them and takes S1's window to strobe A's flip, and a project row holds the hysteresis at 10 mV or more at every corner. The scene's dither was set from the flips at tt. A hysteresis carried by the VSAT line with a second load, or a gain decision that starts from the stored balance, would not depend on the OTA's loop; neither is built (doc/failures/comparator-gain-hysteresis-loop.md).
     - model at every corner (the run of c6fae78 behind the README): strobe A's flip 10.8, 2.9 and 16.8 mV below VSAT and the hysteresis 20.6, 32.3 and 18.0 mV at tt, ss_cold and ff_hot, with the model within 0.87, 1.72 and 1.62 mV of the transistors; scene at tt: no wrong event
   * - R30
     - make crossings gave the DN threshold 8.23 mV at ss, 70 C and low supplies, under the 9 mV of its row, and DN sat 0.5 to 1.2 mV under UP at the locked corners: STB_DN came 0.8 us after VTH's down step, before the OTA had come back from the UP step and followed the down step.
     - Degrades function at one crossing, fewer OFF events near the threshold
     - VTH stays down to 23.2 us and STB_DN comes 1.3 us into the step, in the RTL, the benches' drive and the model's bench (doc/failures/comparator-dn-strobe-settling.md).
     - threshold at every corner: DN within 0.5 mV of UP at tt, ss_cold and ff_hot (README results); make crossings on bd3376d: DN 10.23 mV at ss_hot_low, the lowest of the seven crossings (up to 13.72 mV), and UP 10.52 to 12.54 mV (doc/crossings.md)

Review of the threshold and window work
---------------------------------------

The pixel with its mended comparator, the dark reference for VSAT and the complements made inside was run from a clean clone, against two light sequences kept from the design at eight corners and at four corners with the supplies at opposite ends, and read by a reader with no part in it, with the question of how it behaves at limits, errors and mode changes. R29 and R30 above are the project's own findings from the same work, and R36 is the project's own from later runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R31
     - A test frame leaves out the transfer, so entering test mode reports OFF in every warm or lit pixel and leaving it reports ON, because the sequencer discarded frames only after reset.
     - Breaks function for one frame at each change
     - The sequencer discards two frames after any change of test_mode, as after reset and after a start from idle, and the tester procedure says so.
     - sequencer bench: test mode entered and left with lit pixels, two rows with the model's ff_hot parameters: no failure
   * - R32
     - Very bright light forward-biases the photodiode, whose only overflow path is TX's barrier, so it injects electrons into the substrate above about 700 times S2's full scale at ss and 0 C.
     - Degrades function near bright sources
     - Not mended yet. The photocurrent up to which the photodiode stays reverse-biased, and a wider barrier path or an anti-blooming gate on the photodiode, must come before the pixel is drawn.
     - None yet (listed in signoff/pending)
   * - R33
     - VRST reaches the p+ source of the reset gate's PMOS in every pixel's VDDH well, and nothing stated the order of the supplies and lines.
     - Breaks power-up and power-down, latch-up risk
     - The datasheet gives the power sequence, and the benches drive VRST from a column driver on VDDH that can never stand above it. ENRD reaches p+ diffusions in VDDH wells too (the memory's and the VSAT buffer's dummies) and is driven from VDDH.
     - power_sequence at every corner (run of 939aeb5): largest forward current into a VDDH well 16.8, 13.5 and 36.3 nA at tt, ss_cold and ff_hot, against 100 nA; at ss, 70 C and low supplies (make crossings on 2c1e409) 101.5 nA in the bias's XMP2 drain junction, over the row, from the same held VCASN. The column's own VCASN and VSAT lines still stand up to 0.81 V above VDDH while it falls in 10 us (listed in signoff/pending)
   * - R34
     - The inverter dummy's take-back follows VDD while the charge it cancels follows VDDH, so the threshold moves with the supplies at opposite ends of their ranges.
     - Degrades margin
     - make crossings runs the threshold and test-mode benches at four corners with the supplies at opposite ends.
     - make crossings on 2c1e409 (doc/crossings.md, Supplies at opposite ends): UP 11.35, 13.09, 12.26 and 9.73 mV and DN 10.22, 11.99, 11.65 and 10.68 mV at ss_hot_split, sf_cold_split, ff_hot_split and fs_hot_split, and test mode right at all four (on 9faa520, with the hand-written drive, UP was 10.15 mV at fs_hot_split). Every threshold stays within 12 +- 3 mV, so the dummy's take-back was left as it is; UP at fs_hot_split keeps 0.73 mV to the row's 9 mV
   * - R35
     - The sign-off took 284 CPU-minutes on a machine about half as fast as the one the README named, about 140 minutes on two of its cores against CI's 120.
     - Blocks every landing on a two-core machine
     - The core's configuration judges its gain on the memory and the core alone (benches/core_gain.sp, 6 CPU-seconds a corner). The column's other rows carry their latches as a stand-in of the gates and line stacks that reach a shared line (benches/lib/latches_load.spice). The offset bench ramps BUF through its crossings in 75 us each way. The frames bench reads the column's settling in every judged frame, and the settling bench is retired. The budget is stated against the calibration run and recorded with it. The column bench with the RTL inside ngspice (make column) takes about 33 CPU-minutes a corner, so the frames and scene cases stay in their single-pixel benches in CI, on the drive generated from the same RTL (signoff/pending). doc/design_notes.md gives each faster bench's figures at tt before and after
     - the clean-clone run of 939aeb5 on 8 cores of this machine: 96.7 CPU-minutes and 13.7 minutes of wall time, SIGNOFF PASS on both configurations; the calibration run took 80.1 CPU-seconds here (mean of three), so the budget here is 99.6 CPU-minutes. A second clean-clone run, of 566895a, took 85.2 CPU-minutes and 12.0 minutes with the same figures, so runs here vary by about 12%, more than the 3% margin of the first (signoff/pending)
   * - R36
     - A 10% VDDH step between frames gives a false event in darkness, and in 1 ms frames DN falls below 9 mV at 70 C with VDDH low.
     - Degrades margin
     - The datasheet states both.
     - signoff/pending
