# M1b in weak inversion adds to the third-order product

This note describes the first cut, with the 16 um M1b. The second attempt moved M1b to 3.5 um, as recorded in the note on post-distortion attempt 2.

## What failed
We swept M1b's gate (an ideal source on vpd, the 16 um M1b of the plan) with the transistor two-tone at 7.2 and 7.3 GHz, -20 dBm per tone, on the final RF sizing with stand-in biases at the design currents. The highest IIP3 was always with M1b off, and there was no peak inside the trim window at any corner:

| vpd (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 (M1b off) | +7.1 | +4.3 | +4.3 | +8.9 |
| 0.30 | 0.0 | -0.1 | +2.1 | -0.2 |
| 0.36 | -0.6 (0.34 V) | -1.0 | -0.1 | -0.4 |
| 0.42 | -0.1 | -0.8 | -1.5 | +0.7 |
| 0.48 | +1.7 (0.50 V) | +0.4 | -1.6 | +1.8 |
| 0.54 | +2.6 | +1.9 | -0.7 | +3.7 |

The figures are IIP3 in dBm, referred to the available power of one tone. At tt the sweep also read +4.1 dBm at 0.20 V, +1.3 at 0.26 V, -0.6 at 0.38 V, +0.8 at 0.46 V.

## Cause
We split the IM3 phasor at out into parts (Ro of 295 ohm, first search sizing, upper product at 7.4 GHz). A linear model of M1a (gm, gmb, gds and its capacitances) gave the output stage's own product, and the difference from the transistor M1a gave M1a's:

| part | IM3 at out (mV) | phase (deg) |
|---|---|---|
| output stage (M2, tank, mixer load) | 0.28 | +44 |
| M1a | 0.12 | -118 |
| M1b at vpd 0.26 V | 0.45 to 0.52 | +11 to +14 |

M1b's product lies 130 degrees from M1a's, so it does oppose M1a. But M1a is not the dominant source. The common-gate input is driven by a current that the source network sets, and with Ls tuned against the source capacitance M1a passes that current almost linearly. On its own M1a corresponds to an IIP3 near +13 dBm. The output stage dominates, because at -20 dBm per tone the input current peaks near 1.6 mA on M2's 3.5 mA. M1b's product lies within 30 degrees of the output stage's, so every M1b size adds to the total.

## What was tried
- A linear 16 fF in place of the mixer load changed the IIP3 by less than 1 dB, an ideal resistor in place of Ro by 0.05 dB, and a 1.5 V supply by 1 dB. None of these is the dominant term.
- M1b of 2 um in one finger, biased past its own g3 zero (g3 < 0 above about 0.685 V at tt), reverses its product against the output stage's. On the first search sizing with Ro of 295 ohm it raised the IIP3 from +12.2 dBm (vpd 0) to +15.6 dBm at vpd 0.80 V, within 2 dB of the top from 0.74 to 0.92 V. A 4 um M1b peaked the same (+15.6 dBm at 0.78 V) but more narrowly and lost 1.6 dB of gain. The gain of 3.4 dB is limited by the 40 degrees left between the two products.

## The peak past M1b's g3 zero
Above about 0.6 V M1b's own cubic term changes sign, and its product turns against the output stage's. The sweep on the final sizing (16 um M1b, ideal vpd, stand-in biases at the design currents) found one peak per corner:

| corner | vpd at the peak | IIP3 at the peak | 1 dB below the top | IIP3 with M1b off |
|---|---|---|---|---|
| tt | 0.69 V | +10.7 dBm | 0.66 to 0.76 V or above | +7.1 dBm |
| ss_hot | 0.70 V | +12.0 dBm | 0.69 to 0.75 V | +4.3 dBm |
| ss_cold | 0.75 V | +11.1 dBm | 0.72 to 0.79 V | +4.3 dBm |
| ff_cold | 0.67 V | +10.3 dBm | 0.63 V to above 0.80 V | +8.9 dBm |

The grid steps 30 to 40 mV, so the widths are read by linear interpolation between points. At tt the whole curve reads, in dBm: +7.1 at 0 V, +4.1 at 0.20 V, +1.3 at 0.26 V, 0.0 at 0.30 V, -0.6 at 0.34 and 0.38 V, -0.1 at 0.42 V, +0.8 at 0.46 V, +1.7 at 0.50 V, +2.6 at 0.54 V, +5.4 at 0.60 V, +8.6 at 0.64 V, +10.6 at 0.67 V, +10.7 at 0.70 V, +10.0 at 0.73 V, +9.7 at 0.76 and 0.80 V.

At tt the improvement over code 0 is 3.6 dB, short of the specification's 5 dB. At the peak M1b carries about 0.85 mA, which the note on M1b's noise at the IIP3 peak covers.

A 4 um M1b (2 fingers of 2 um) peaked at 0.84 V at tt (+16.1 dBm, 8.5 dB over code 0), 0.88 V at ss_hot (+10.2 dBm, +5.5 dB), 0.88 V at ss_cold (+11.7 dBm, +7.0 dB) and 0.84 V at ff_cold (+13.9 dBm, +4.5 dB).

## Status
The trim window now sits on the 16 um device's peak. The RF path keeps the 16 um M1b of the bias contract, and the noise row is not met at the codes near the peak.
