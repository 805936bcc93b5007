# Subtractor: stored frame lost on wake-up

## What was seen
The first drift run at tt moved OUT by 20.6 mV between the store and the next read, which reads as 1.85 pA of leakage into x against a budget of 0.18 pA. The node x itself held to within 0.1 mV during the gated millisecond, so the charge was lost at wake-up.

## Cause
The column bias is live whenever ENFE or ENRD is high, but the amplifier gated only its sink with ENRD. During the next frame's ENFE phase the cascode was biased while the sink was off, so the input device (its gate low after BUF had fallen) pulled OUT up to VAMP. When BUF then rose with the read enable, the swing coupled through C1 and C2 took OUT to 3.6 V. That forward-biased the drain junctions on OUT into the VAMP well, and the reset switch, its source now above its gate, conducted charge from OUT onto x.

## Fix
The cascode gate is now gated with ENRD like the sink (pass switch from VCASP, pull-up to VAMP), and OUT is held at VSS by a small NMOS while the read is gated. With OUT held low, no BUF swing can lift x above V* or OUT above the well. The drift at tt fell to 0.03 mV.
