# Comparator inverter conducting while gated off

The comparator alone was simulated with its OTA auto-zeroed and ENRD then held low for 1 ms. VDDH still drew 0.6 uA at tt and 1.0 uA at ff_hot, about 2 uW at tt against the pixel's 1 uW.

With its tail off, the OTA output drifts only 0.3 to 0.4 V above its auto-zero level, so the AC-coupled inverter input stays within 0.15 V of its trip point and both inverter devices conduct.

An NMOS footer gated by ENRD was tried first. It stopped the current, but the inverter output then rose to VDDH, the PMOS auto-zero switch across the inverter was left with no gate drive, and its leakage moved the stored inverter input by 24 mV (tt) and 45 mV (ff_hot) over the gated millisecond. The fix is a PMOS header driven by the local ENRD complement. The output then falls to 0 V, the switch is held off by more than 2 V, and the stored input moves 1 mV (tt) and 18 mV (ff_hot), the latter from REF's own drift of 0.5 mV multiplied by the OTA gain. The gated current is now leakage only.
