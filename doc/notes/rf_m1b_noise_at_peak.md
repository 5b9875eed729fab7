# Noise of M1b at the IIP3 peak

This note describes the first cut, with the 16 um M1b and its window. The figures of the 3.5 um M1b are in the note on post-distortion attempt 2.

## What failed
With the trim window moved to the IIP3 peak (vpd 0.65 to 0.84 V, where the 16 um M1b carries about 0.8 mA past its own g3 sign change), the noise bench at tt read 3.37 dB at code 0, 6.02 dB at the default code 8 and 7.43 dB at code 15, against the specification's 5.0 dB. The lowest gain fell from 19.4 dB at code 0 to 14.7 dB at code 8 and 12.9 dB at code 15. At ss_hot the worst NF was 7.99 dB.

## Cause
M1b's channel noise enters x undivided, with a share of F - 1 near gamma gm1b (1 + gm1a Rs)^2 / (gm1a^2 Rs). At the peak the 16 um M1b has gm near 6 mS, five times the 1.3 mS that the plan's noise budget allowed. It also loads x with 1/gm1b, which takes the gain.

At tt and code 8 the noise bench's contributions at 7.25 GHz, as shares of F - 1, were M2 0.89, M1b 0.63, Ro 0.48, M1a 0.48 and the inductors 0.25 (F - 1 = 2.77). At code 0 they were M1a 0.48, Ro 0.18, M2 0.07 and the inductors 0.18 (F - 1 = 0.92). M1b loads x with 1/gm1b, so Z_y falls and M2's noise reaches out more easily.

## What a smaller M1b does
The cubic term that cancels the output stage's product is set by that product, not by M1b's size. A narrower M1b reaches it at a higher overdrive and a lower gm. At each size's IIP3 peak at tt (stand-in biases at the design currents, ideal vpd):

| M1b | vpd at the peak | current | gm | gain, 6.0 to 8.5 GHz | NF, worst in band |
|---|---|---|---|---|---|
| off | | 0 | 0 | 19.3 to 20.2 dB | 3.40 dB |
| 16 um, 8 fingers | 0.685 V | 0.87 mA | 6.2 mS | 14.5 to 15.2 dB | 6.14 dB |
| 4 um, 2 fingers | 0.80 V (peak at 0.84 V) | 0.44 mA | 2.3 mS | 17.2 to 17.9 dB | 4.33 dB |
| 2 um, 1 finger | 0.94 V | 0.41 mA | 1.5 mS | 17.9 to 18.6 dB | 3.99 dB |

The narrower device needs a higher vpd, above the 0.78 V that the idac source holds at 1.08 V. The first cut keeps the 16 um M1b, and the noise row is not met at codes above 2.
