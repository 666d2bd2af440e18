# Comparator offset far above the loop-offset target

## 1 Failure

The input-referred offset of one comparator was estimated from the kit's mismatch coefficients
(models_global.spice of the combined continuous models: 10.89 mV um for the threshold of
pfet_01v8_lvt, 5.456 mV um for nfet_01v8_lvt). No mismatch sample was simulated. The contributions
are listed below.

| Part | Devices | Threshold sigma per device | Input-referred sigma |
|------|---------|----------------------------|----------------------|
| Input pair XM7, XM8 | pfet_01v8_lvt, 4 x 0.35 um | 9.2 mV | 13.0 mV |
| Mirror XM9, XM10 | nfet_01v8_lvt, 0.84 x 0.15 um | 15.4 mV | 28 mV (gm ratio 1.3) |
| Total | | | 31 mV |

The loop offset d is the difference of two such comparators, about 44 mV sigma, or 200 ps at the
0.22 V/ns slope of ss_1v62_m40, against the target of 3 ps sigma there.

## 2 Cause

The pair is kept near 5 fF of input capacitance and the mirror at minimum length for speed. Even a
1 mV sigma per comparator would need about 240 um2 per lvt input device, about 2 pF at the input of a
0.1 pF capacitor, so the offset cannot be sized away alone.

## 3 Fix

Open. Mismatch sizing of the mirror (L of 0.5 um or more) removes most of the 28 mV. The remaining
13 mV of the pair needs a trim or a cancellation of d in the loop.
