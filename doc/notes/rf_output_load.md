# Output load

## Design
R_out (Ro in parallel with Lo's loss and the mixer load) trades gain and the output noise term against swing at out. We compared three values of Ro with the same tank, stand-in biases and the plan's first sizing, and kept Ro = 360 ohm (rppd, 2 um by 2.5 um). With the final sizing it gives 18.2 to 19.0 dB of gain from 6.0 to 8.5 GHz at tt.

## Trade

| Ro (ohm) | gain at tt (dB) | NF, worst in band, tt (dB) | NF, worst in band, ss_hot (dB) | IIP3 with M1b off, tt (dBm) |
|---|---|---|---|---|
| 490 | 19.2 to 20.3 | 3.83 | 4.30 | +5.8 |
| 360 | 17.6 to 18.1 | 3.96 | 4.43 | not run |
| 295 | 16.1 to 16.7 | 4.06 | 4.54 | +10.0 |

The NF rows are from the first search point (M1a 260 um at 2.75 mA, M2 88 um at 3.5 mA) before the tank was tuned again. The IIP3 column is the transistor two-tone at 7.2 and 7.3 GHz, -20 dBm per tone.

## What limits the swing
This section describes the reading of the first cut. The note on post-distortion attempt 3 traces the output stage's product to M2's current over its drain voltage, which follows the swing at out.

Replacing the mixer load by a linear 16 fF moved the IIP3 by less than 1 dB, and an ideal resistor in place of the rppd Ro moved it by 0.05 dB, so the mixer pair and Ro are not what limits linearity. The limit is M2 itself: at -20 dBm per tone the input current peaks near 1.6 mA on a 3.5 mA bias. Lowering Ro from 490 to 165 ohm cut the output stage's IM3 by 12 dB for 4.4 dB less fundamental.
