# Charge sources in triode

## 1 Failure

The first whole-circuit runs of the per-edge time amplifier at tt_1v80_25 gave wrong codes, and the
gain of C - R drifted from cycle to cycle within a conversion. An operating-point run of the bias
reference and the time amplifier at tt (ngspice, through the tt header, outside CI) showed the
source node ncx of charge source X at 1.60 V, which leaves XMX 0.19 V of VDS, against the 0.45 V
that saturation at its gm/ID needs.

## 2 Cause

Two sizes together. The switched-cascode legs (W=4 at gm/ID 5.5) needed a VSG of 1.06 V at the
source current. Their gate-rail loads were NMOS sinks of L=0.5, which gave 15 uA instead of the
40 uA they were drawn for, so each rail sat higher than intended. The source was then in triode,
its current depended on the capacitor voltage, and every edge coupled through its large Cgd into
vbp, which all later cycles shared.

## 3 Fix

All six legs are W=12 (gm/ID near 9.2), and the half leg XM4L of the bias replica W=6. The rail
loads are kit resistors (XRSX, XRSY, about 7.7 kohm) with power-down switches, and the rail caps
are PMOS moscaps of 2 pF to vdda. The operating point at tt then gave ncx at 1.325 V, a VDS of
0.48 V, and a DC sweep of the source node against the capacitor top gave 0.485 V (tt), 0.39 V
(ss_1v62_m40) and 0.60 V (ff_1v98_85) of VDS at the top of the largest swing.
