# Subtractor: reset switch leaking into x while gated

## What was seen
drift at ff_hot gave 12.7 mV against the 4 mV limit, read as 1.1 to 1.5 pA of leakage into x. At tt and ss_cold it stayed under 0.12 mV.

## Cause
OUT is clamped to VDDH while gated, and the PMOS half of the reset switch has its gate at VDDH too. With zero gate drive and 1.85 V across it, the l=0.5 device leaked 1.3 pA at 70 C in the fast corner.

## Fix
The PMOS reset switch is now l=1, which cuts its leakage to 17 fA. drift at ff_hot is 0.25 mV. Its channel charge doubles, which is stored by the auto-zero with the rest of the reset injection.
