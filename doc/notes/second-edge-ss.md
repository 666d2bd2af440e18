# A second START changes a code at ss_1v62_m40

## 1 Failure

In the CI run of a1c94be the agree bench at ss_1v62_m40 gave 48 for 252.5 ps among its sixteen
intervals and 49 for the same interval with a second START 6 ns after STOP, so second_edge_errors
is 1. The other three second-edge cases (72.5 ps with a second START, 112.5 and 212.5 ps with
20 ns pulses) kept their codes, and all four did at tt_1v80_25 and ff_1v98_85.

## 2 Cause

Not found. At ss the codes lie 1 to 2 LSB below T / 5 ps (absolute_error 2 LSB), and 252.5 ps
falls on the edge between 48 and 49 there, so any small difference between the two conversions
moves it. The steering closes at the first strobe, about 4 ns after STOP, so the second START
should reach no discharge; the two conversions also differ in the run that holds them and in the
conversions before them, and which of these moved the code has not been simulated.

## 3 Fix

Not found yet; second_edge stays in signoff/pending. The case stays as it is.
