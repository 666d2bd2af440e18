# Hold level lifting the reset level

## 1 Failure

With the charge sources fixed, the operating-point run of the time amplifier at tt_1v80_25
(ngspice, outside CI) gave a reset level vrst 30 mV above the threshold followers, against the
10 mV that the threshold must stay within (DR12 of the design review).

## 2 Cause

The hold level, 0.25 V above vrst, is a follower XMH1 of 20 uA whose current returns through a
sink XMH2. XMH2 was drawn at L=0.5 and gave 7.5 uA, so about 12 to 16 uA flowed into the vrst node,
whose follower can only source current.

## 3 Fix

XMH2 is W=22 L=2, which sinks the 20 uA of XMH1 at its gm/ID, so vrst carries only their mismatch.
The hold capacitor XCH is a PMOS moscap of about 1 pF. The time_amp bench at tt gave vrst 0.6105 V
and both thresholds 0.6135 V, a gap of 3 mV (run of the bench's command outside CI, the same deck).
