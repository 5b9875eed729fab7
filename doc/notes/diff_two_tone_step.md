# The differential two-tone's time step

## What failed
The differential two-tone bench first ran at 2 ps steps, as the single-ended trim bench does. At code 0 in high gain it read 7.61 dBm, and the improvement at code 6 read 6.60 dB.

## Cause
The pair's code-0 product is small, and the trapezoidal rule's error at 2 ps steps is not small against it. Scratch runs of the same deck at tt on the schematic read the following.

| case | 2 ps | 1 ps | 0.5 ps |
|---|---|---|---|
| high gain, code 0 | 7.61 dBm | 9.02 dBm | 9.03 dBm |
| high gain, code 6 | 14.21 dBm | 14.11 dBm | 14.12 dBm |
| low gain, code 0 | 5.65 dBm | 6.30 dBm | 6.30 dBm |
| low gain, code 3 | 16.49 dBm | 16.66 dBm | 16.68 dBm |

## Fix
The bench runs at 1 ps, where halving the step moves no figure by more than 0.02 dB. Its CPU time about doubles (README, bench times). The bench then reads an improvement of 5.21 dB in high gain, 0.21 dB over the plan's 5 dB, and 10.27 dB in low gain.
