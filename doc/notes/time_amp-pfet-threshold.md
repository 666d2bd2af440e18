# Switches at 0.9 V and the cascode bias

## 1 Failure

The first charge-source bias left the source transistor with 0.15 V of Vsd at tt_1v80_25 (ncs1 at 1.65 V), and the charge slope on the capacitor was 0.41 V/ns instead of about 0.8 V/ns.

## 2 Cause

The kit's pfet_01v8 needs about 1.1 V of Vsg at 10 uA per 5 um (L = 0.5), and about 1.0 V of threshold at L = 0.25 and above. The cascode-gate diode (W = 1, L = 0.5) sat too close to the source diode, so the source went into triode. The same threshold means that regular PMOS and NMOS switches barely conduct at the 0.9 V reset level at ss.

## 3 Fix

The cascode-gate diode is a minimum-width device (W = 0.42, L = 0.5) run at 10 uA, which puts vbpc 1.47 V below vdda at tt and leaves about 0.3 V across the source. Every switch that passes an analog level (steering, reset, comparator muxes, window input muxes) uses the lvt devices.
