# Runs behind the second review's cases

Written by tools/review_runs.py (`make review-runs`) from schematic runs at the default code of benches/code.sp. Do not edit by hand.

## c1 with and without the wire-load estimates

AC at 7.25 GHz, tt, v(x)/v(s).

| wire loads | magnitude | phase (degrees) |
|---|---|---|
| with | 3.549 | 7.5 |
| without | 3.604 | 13.3 |

## M2 at the peak of the -20 dBm two-tone

Tones at 7.2 and 7.3 GHz, read from 4 to 14 ns.

| corner | peak at out (V) | least Vsd of M2 (V) | Vdsat of M2 (V) | margin (V) |
|---|---|---|---|---|
| ss_hot | 0.540 | 0.636 | 0.297 | 0.339 |
| ss_cold | 0.518 | 0.658 | 0.220 | 0.438 |
| ff_cold | 0.509 | 0.884 | 0.286 | 0.598 |
