# Design notes

These notes record where the first cut of the pixel differs from its plan, and why, and how the benches are run. The block files carry the same reasons beside the devices.

## Departures from the plan

| Item | Plan | As built | Reason |
|---|---|---|---|
| Amplifier supply | PMOS input and VCASP on VDDH, V* about 2.3 V | input, cascode, reset switch well and the VCASP master on VAMP, a steady 2.8 V line; V* is 1.78 V (tt), 1.68 V (ss_cold), 1.90 V (ff_hot) | A 7 mV step of VDDH between frames moved V* with it and the charge on X turned it into 14 mV at OUT, a false event in every pixel (case S1 of the design review) |
| VCASP | about 1.47 V below the amplifier supply | 1.5 to 1.7 V below VAMP, from a w=0.42 l=10 diode in its own well on VAMP | A well on VDDH put a junction from VAMP to VDDH in every column (finding D2 of the design review). The input device keeps about 0.3 V of drain headroom |
| VTXL | 1.8 V | 1.5 V | At 1.8 V the photodiode held only 4.4 to 5.0 fC in a 1 ms frame. At 1.5 V it holds 7.0 to 7.6 fC, which still fits FD's window |
| TX | not sized | w=0.6 l=2 | With l=0.6 the transfer level reached 1.95 V at ff_hot and S2's linear limit fell to 79 fC. At l=2 it is still 1.7 to 1.8 V, so S2's full scale is 101 to 150 fC rather than the planned 134 fC, and the 80 dB stretch row is at risk (finding D4) |
| FD | 12 fF from junctions and SF1 | a 7.6 fF MIM on FD | The junctions and SF1's gate give only about 1.8 fF |
| CT | about 1 fF | 2.6 fF MIM, TP step 0.136 V | The kit's 0.8 fF MOM capacitor spreads 21% over the capacitor corners while FD is mostly MIM, so its step would not track FD's gain |
| Idle nodes | floating | SF1OUT parked at VDDH while ENFE is low, BUF and OUT held at VSS while ENRD is low, cascode gated with ENRD | Floating, each carried a level from one frame into the next (lag, read errors and a 20 mV loss of the stored frame) |
| Comparator input select | PMOS | CMOS | A PMOS with its well on VDDH lacks gate drive at BUF's low end of 1.2 V |
| Comparator inverter | AC-coupled, auto-zeroed | the same, with a PMOS header off while ENRD is low | The idle OTA output left the inverter near its trip point, drawing 0.6 uA all frame |
| Memory selection | by GAIN and GAIN_PREV | SEL2 = not CLR and (GAIN if STORE, else GAIN_PREV), with CLR held high through SAT | The selection must not follow GAIN while a SAT strobe is writing it, or BUF would move during the strobe |
| Column bias wake-up | about 0.1 us | VBN 1.5 us, VBP 3.5 us | 0.3 uA charges the estimated column wire. SF1 is settled before SMP1 and BUF about 2 us before STB_UP |
| VSAT gap | 0.35 V below dark BUF | 0.26 to 0.34 V | BUF in darkness varies with the followers' thresholds over the corners |

## Simulator settings

The configuration sets `gmin=1e-15`, because the default gmin across every MOS junction leaks hundreds of times the kit's own leakage onto X and REF. It also sets `chgtol=1e-16` and `reltol=1e-4`, because the latches hold about 4 fC and, at the default tolerances, ngspice accepted time steps in which a latch settled in its other state (doc/failures/latches-state-loss-at-enrd-edge.md). Every deck that contains the latches starts them in a defined state with `.ic`, and threads are limited to one per run.

At ss_cold the operating points of test_mode and frames converge only through ngspice's transient fallback. Both benches start the latches from `.ic` and decide every frame right at that corner, but other floating nodes may start unsettled.

## Loop gain benches

X is both the input device's gate and the feedback node inside the subtractor, so sub_loop cannot break the loop there. It injects a test current at the input device's drain (node cas) and computes the loop gain from the response at X, using a replica of the input device held at the same operating point for its transconductance. cmp_loop injects in series with the OTA's input at INP, which keeps the auto-zero loop closed at DC. Both benches need the nets x and cas to keep their names when the core is drawn.

## Bench run times

Wall times of one run at tt with `signoff sim signoff/fujev.toml BENCH --corner tt`, one ngspice thread each, on this machine's 8 cores with other runs sharing them. A whole `signoff run` of the configuration took 6 minutes.

| Bench | Corners | Wall time of one run (s) |
|---|---|---|
| fd_gain | 3 | 25 |
| offset | tt, 30 mismatch samples | 64 |
| fullscale | 3 | 160 |
| drift | 3 | 13 |
| noise | tt | 67 |
| power | tt | 55 |
| test_mode | 3 | 62 |
| scene | tt | 201 |
| frames | 3 | 110 |
| sub_loop | 3 | 1.5 |
| cmp_loop | 3 | 1.5 |
