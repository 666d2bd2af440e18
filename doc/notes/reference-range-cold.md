# Reference delay below 160 ps at every trim code with fast transistors and cold

## 1 Failure

With fast transistors at 1.98 V and -40 C the tref_delay bench (ideal 10 uA bias, the bench's own
loads) gave 86.94 ps at trim code 0 and 129.66 ps at code 15, so no code reaches 160 ps. At
ff_1v98_85 the reference search already picks code 15, the top of the range. The row
reference_range_fast_cold holds this case. Both figures come from `signoff sim` of the tref_delay
bench at ff_1v98_85 with vdd = 1.98 and temp = -40, outside CI.

## 2 Cause

A probe deck outside the project, with the tref_delay bench's stimulus at codes 0 and 15, split
the delay at code 0 into the parts below, each the time of the path to LEAD less that of the path
to LAG.

| Part | ff, 1.98 V, -40 C | ff, 1.98 V, 85 C | tt_1v80_25 | ss, 1.62 V, -40 C | ss, 1.62 V, 85 C |
|------|------|------|------|------|------|
| switch gate at half supply to the ramp at 0.2 V | 38.8 | 56.6 | 54.0 | 51.8 | 73.0 |
| ramp from 0.2 V to half supply | 41.0 | 58.5 | 40.3 | 39.7 | 43.2 |
| detector, ramp at half supply to its output | 8.4 | 16.0 | 24.6 | 38.6 | 44.2 |
| the rest, both paths alike | -1.3 | -6.2 | -2.3 | 7.3 | -2.5 |
| delay at code 0 (ps) | 86.9 | 124.9 | 116.6 | 137.3 | 157.9 |

The follower's voltage on the 15 kohm resistor, which sets the ramp current, moved only from 0.559
to 0.637 V over these cases. Most of the spread lies elsewhere. The ramp starts only once the
steering has moved the current from the sink to the ramp, which waits for the switch gate to come
near 0 V and for its complement to turn the sink switch off, while the lag path's switch, whose
source is the supply, turns on early in the same edge. At 1.62 V the current source runs out of
headroom as the ramp nears the detector's threshold, so the ramp slows where it is timed and the
detector sees a slow input. Both grow as the logic slows, and the trim capacitors scale only the
ramp, so code 15 gives 1.4 to 1.8 times the delay of code 0 while the delay at one code moves by
1.8 times over the cases above.

## 3 Attempts

| Attempt | Change | Code 0, ff 1.98 V -40 C | Code 15, ff 1.98 V -40 C | Code 0, ss 1.62 V 85 C |
|---------|--------|------|------|------|
| 1 | switch gates driven by a NAND and two inverters (6 um NMOS last), detector with a 2 um NMOS and a 0.5 um PMOS | 69.0 | 106.1 | 126.2 |
| 2 | attempt 1, with the sink switch's gate driven one stage ahead of the ramp switch's | 17.5 | 38.6 | 33.7 |
| 3 | attempt 2, with the ramp capacitor and the trim units 4.4 times larger in area | 40.0 | 189.0 | 87.5 |

Attempt 1 narrowed the spread at code 0 from 71 to 57 ps but left its ratio at 1.8 and moved the
whole range down, so code 15 at the fast and cold end fell further below 160 ps. In attempt 2 the
current source charges its own node for one gate delay and that charge then jumps onto the ramp,
so the late start nearly vanished (11 to 15 ps) and the spread at code 0 fell to 16 ps, but the
delay fell with it and the ratio of the slowest case to the fastest stayed at 1.9, the ratio of the
ramp slopes (47.2 and 23.9 V/ns). At ss with 1.62 V and 85 C the probe gave no usable figure at code
15. Attempt 3 scaled the capacitors up to bring 160 ps back into the range at the fast and cold end,
where the range then ran from 40.0 to 189.0 ps, but its steps were about 10 ps there and 11 ps at
tt_1v80_25 (59.8 to 225.1 ps), against 4.6 ps at tt today, and the ratio of the slowest case to the
fastest at code 0 grew to 2.2. At ss with 1.62 V and 85 C the probe again gave no usable figure at
code 15. None of the three attempts was kept. All were run with the probe deck at ff with 1.98 V
and -40 C, tt_1v80_25 and ss with 1.62 V and 85 C only.

The kit's corners pair the slow transistors with high resistors and capacitors and the fast ones
with low, and res_high_po alone moves by 12.5 % each way, so a delay that follows R times C still
spreads over the corners by more than the resistor's 1.29, and the trim must cover that ratio on top
of what the transistors add.

## 4 Limit of the trim

The reference search's own runs in the core show the same spread as a change of the trim step.
Between codes 14 and 15 at ff_1v98_85 the effective reference rose by 3.09 ps, between 9 and 10 at
tt_1v80_25 by 4.59 ps, and between 3 and 4 at ss_1v62_m40 by 7.78 ps (trims.txt of the agree
bench, CI run of a1c94be), a ratio of 2.5 between the slow and fast corners. The kit's MIM model
adds 0.055, 0.15 or 0.245 um to each side of a plate at low, typical and high capacitance, on top
of the area term of 1.78, 2.00 or 2.23 fF/um2. An AC run of the model outside the project gave
1.98, 2.65 and 3.46 fF for the 1 by 1 um trim unit, a ratio of 1.75, and 7.52, 9.25 and
11.24 fF for the 2 by 2 um ramp capacitor, 1.50. A large plate still spreads by the area term's
1.25, and the ramp current and threshold add the other factor of about 1.44 seen in the steps.

With a binary trim the step at the slow end is the step at the fast end times that ratio. If the
fast and cold case starts near 87 ps at code 0 and must reach 160 ps by code 15, its step must be
at least 4.9 ps, so the slow corner's step comes to 12 ps with today's units and about 8.8 ps with
plates large enough to lose the edge term. A step of 8.8 ps leaves the reference up to 4.4 ps, or
2.75 %, from 160 ps, which at the top of the range is 1.8 LSB and alone exceeds the 1 LSB of the
absolute_error row. The cell can therefore reach the range only with a 4-bit trim whose steps
break the transfer rows.

## 5 Fix

Not found after three attempts. The cell needs a ramp that starts at the switch edge as the lag
path does and stays linear up to the detector's threshold at 1.62 V, and a delay per unit
capacitance whose spread over the corners, with R and C paired as the kit pairs them, is far
smaller than today's, before its delay can be trimmed to 160 ps in steps that the absolute error
allows.
