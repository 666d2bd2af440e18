# Reset-level followers on in power-down

## 1 Failure

The power_down bench at ff_1v98_85 (`signoff sim signoff/tdc.toml power_down --corner ff_1v98_85`)
gave 37.8 uA against 1 uA. A copy of the whole-circuit deck with each block fed through its own
0 V source gave bias_ref 26.5 uA, tref_delay 7.3 uA, time_amp 3.1 uA, the arbiter 0.97 uA and each
comparator 0.02 uA. bias_ref alone in power-down, with diode loads on its outputs, drew 0.1 uA.

## 2 Cause

In power-down the level string is opened at its top, and nr, the gate node of the reset and
threshold followers, floats. It rested near 0.6 V, so the four reset followers stayed on. In the
whole circuit the time amplifier holds its capacitors at vssa in power-down, and its reset switches
connect them to vrst, so the followers sourced their current into those capacitors.

## 3 Fix

An NMOS holds nr at vssa in power-down (XSDN). The same whole-circuit deck then gave bias_ref
0.20 uA and 11.3 uA in all, the rest in tref_delay, time_amp and the arbiter. The bias bench at
ff_1v98_85 still started up in 50.5 ns. The CI run of 87311eb gave 11.22 uA, which signoff/pending
lists with the other blocks' shares.
