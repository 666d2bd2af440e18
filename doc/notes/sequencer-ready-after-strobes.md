# Ready after the loop strobes

## 1 Failure

The first run of the self-timed logic bench gave failures = 26, all of them "ready without arm and
run, or with ped". The check asked for run to be high whenever ready was high.

## 2 Cause

ready falls only when started has passed its two-flop synchroniser, two or three clk edges after
the first strobe. With 1.5 ns cycles all five loop strobes come within that time, so run falls at
the fifth strobe while ready is still high. The sequencer behaves as intended, and the check was
wrong.

## 3 Fix

The check now asks only that ready comes with arm and without ped. Whether run stays high up to the
fifth strobe and falls within 1.0 ns of it is checked at each hit instead. The bench then reported
failures = 0.

A host may therefore see READY for up to three periods after START and STOP. The end of a
conversion is marked by DONE alone.
