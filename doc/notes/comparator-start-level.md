# Comparator delay depends on the start level

## 1 Failure

With the PMOS-input comparator at a 0.6 V threshold the delay from the crossing of vin to out at
vdda/2 still grows with the level at which the ramp starts. The figures below come from
`signoff sim signoff/tdc.toml comparator --corner CORNER` (bench comparator, ramp started 2 ns after
the switch to the fresh capacitor).

| Corner      | Delay at 0.06 V | Delay at 0.12 V | Delay at 0.45 V | spread_ps (0.08 to 0.45 V) | change_ps (0.06 to 0.12 V) |
|-------------|-----------------|-----------------|-----------------|----------------------------|----------------------------|
| tt_1v80_25  | 528.5 ps        | 553.4 ps        | 555.8 ps        | 14.7                       | 24.9                       |
| ss_1v62_m40 | 849.3 ps        | 920.6 ps        | 923.0 ps        | 38.6                       | 71.3                       |
| ff_1v98_85  | 392.9 ps        | 406.9 ps        | 410.8 ps        | 11.4                       | 13.9                       |

The aim was 0.5 ps for the spread and 1 ps for the change. Starting the ramp 5 ns after the switch
instead of 2 ns changed the delays by less than 1 ps at tt_1v80_25 and ff_1v98_85 and by up to 12 ps
at ss_1v62_m40, where the spread fell to 26 ps. The error therefore comes mainly from the start
level itself and not from the recovery before it.

## 2 Cause

The pfet_01v8_lvt pair steers slowly. A DC sweep of two W = 4 to 32 um, L = 0.35 um devices sharing
12 uA shows that 10 % to 90 % of the tail moves over 0.24 to 0.30 V of differential input at every
corner, which puts the slope factor near 2. At vth + 0.06 V the input device of the kept design
therefore still carries about a third of the tail, against nothing at 0.45 V. Every node behind the pair (the mirror node
m1, the tail and above all n2, which the mirror holds down only softly) starts from a state that
depends on the level, and their time constants, estimated at 50 to 100 ps, are not short against
the 90 to 270 ps between the start and the crossing at 0.06 V. Above 0.2 V the pair is fully steered
before the ramp starts, and the delays at 0.2 and 0.45 V agree within 0.4 ps at tt_1v80_25, 0.2 ps
at ss_1v62_m40 and 1.1 ps at ff_1v98_85.

## 3 Fix

Open. Fast enough nodes (about 20 ps at ff_1v98_85) need several times the current budget. The
alternatives are a replica start level of at least 0.2 V above the threshold at every corner,
so that both comparators start saturated, or a steeper input stage. Neither was tried here.
