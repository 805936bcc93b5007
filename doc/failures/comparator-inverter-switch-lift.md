# Comparator: the inverter's auto-zero switch moved the event threshold

## What was seen
Design review R27: at ff_hot a step of about 0.8 fC in S2 (BUF -7.4 mV) right after the change from S1 decoded ON. The new threshold bench (benches/threshold.sp, test-mode steps in darkness in 50 us frames, its first search then) found on the drawn core:

| corner | UP fires at | UP quiet at | DN fires at | DN quiet at |
|---|---|---|---|---|
| tt | 8.49 mV | 8.14 mV | 9.96 mV | 9.50 mV |
| ss_cold | 9.47 mV | 9.03 mV | 6.78 mV | 5.86 mV |
| ff_hot | 7.19 mV | 6.25 mV | 15.66 mV | 13.71 mV |

(ss_cold and ff_hot stopped at the run's time-out on a loaded machine, so their last brackets are wider than 0.5 mV.)

## Cause
Three errors of the comparator's own switching, none of which the static offset bench at tt showed:

- The inverter's auto-zero switch left about 3 fC on the inverter input as AZI_N rose, most of it through AZI_N's riser beside the input's on the drawn core (1.3 fF; 12 mV on the schematic, 60 to 75 mV on the drawn core). Over the 20 fF coupling capacitor that is about 170 to 210 mV at the OTA output, and over the OTA's gain at the decision (about 60, with REF's wiring to the OTA output) 3 to 4 mV toward UP.
- REF took a few mV as the OTA's auto-zero switch opened, and the OTA output then moved by the gain times that, with a time constant of about 0.6 us. The inverter stored its zero half a microsecond later, before the OTA had settled, which read as a bias toward DN, largest at ss_cold.
- After each VTH step the OTA output had about 1 us to come back from where the frame difference had left it, which lowered both thresholds by 1.5 to 3.5 mV.

## Fix
In cells/fujev_comparator.spice:

- a dummy PMOS on the inverter input, both ends on the input, whose gate is made from AZI_N by an inverter on VDD, so it turns on after the switch is off and takes back about the switch's charge (driven from VDDH the same dummy took back 1.7 times the switch's charge; its gate now swings by VDD, 0.545 of VDDH at every corner);
- CC raised from 20 fF to about 52 fF, which divides what is left;
- a 4.7 fF capacitor from the OTA output to REF, negative feedback of about 0.04 around the OTA, which makes it settle about three times faster after its auto-zero and after each VTH step, for a gain of about 20 at the decision.

The capacitor adds to REF's load, so dvth and dhys in benches/lib/levels.spice were re-set from the drawn core's REF capacitance (15.9 mV and 26.5 mV for 12 mV and 20 mV at REF). AZ_N and SAT_N are now made inside the comparator (R22), with the order of the auto-zero switch's halves and dummies set by two local inverters.

After the fix, the same bench (50 us frames, each bracket closed within 0.5 mV):

| corner | UP fires at | UP quiet at | DN fires at | DN quiet at |
|---|---|---|---|---|
| tt | 11.65 mV | 11.30 mV | 10.62 mV | 10.13 mV |
| ss_cold | 11.37 mV | 10.98 mV | 10.30 mV | 9.89 mV |
| ff_hot | 11.72 mV | 11.38 mV | 11.17 mV | 10.90 mV |

Both thresholds still sit 0.3 to 1.8 mV under 12 mV; what remains is mostly the OTA's settling in the microsecond between each VTH step and its strobe, which lowers both. The static offset at the three corners went from 0.34, -2.01 and 4.15 mV to -0.57, -1.29 and 0.25 mV (offset bench, nominal), and its sigma over 30 samples at tt from 0.56 to 0.29 mV.
