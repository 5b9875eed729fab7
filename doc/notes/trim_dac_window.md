# Window of the trim DAC

This note describes the first cut of the window, for the 16 um M1b. The window of the second attempt (1.75 um replica, offset segment, 330-ohm units) is in the note on post-distortion attempt 2.

## What failed
The first cut of trim_dac put a 64 um replica (0.31 A/m, weak inversion) under 550-ohm units, so codes 1 to 15 spanned 0.38 to 0.54 V at tt. That window came from the plan's estimate of M1b's null (Vgs 0.43 to 0.47 V). On the RF path as built, the trim bench at tt picked code 15 and read 2.7 dBm, against 7.0 dBm at code 0, so the post-distortion cost 4.3 dB everywhere in the window.

## Cause
We swept vpd with the bench's forcing source and ran the transistor two-tone at each value. The IIP3 falls from code 0 down to a minimum near 0.35 V and peaks only at 0.65 to 0.73 V, where M1b carries about 0.8 mA (near 50 A/m) and its own cubic term changes sign. The peak lies well above the old window at every corner.

| corner | peak vpd | peak IIP3 | width at 1 dB below the top | IIP3 at code 0 |
|---|---|---|---|---|
| tt | 0.685 V | 10.7 dBm | 0.645 to 0.745 V | 7.0 dBm |
| ss_hot | 0.705 V | 11.7 dBm | 0.68 to 0.765 V | 4.7 dBm |
| ss_cold | 0.73 V | 12.8 dBm | 0.717 to 0.745 V | 6.5 dBm |
| ff_cold | 0.65 V | 9.8 dBm | 0.615 V to beyond 0.8 V | 8.5 dBm |

## Fix
- The replica is one 2 um finger, at 10 A/m. Its Vgs tracks the peak so well that the peak sits 0.135 to 0.145 V above it at all four corners.
- The unit is 3 um by 1 um of rppd (about 840 ohm), a step of 17.5 mV at tt, 18.5 mV at ss_hot and 12 mV at ss_cold, where bias_gen's idac falls to 13.6 uA. Every step lies below the narrowest 1-dB width (28 mV at ss_cold).
- With bias_gen's idac, the best code by vpd is 8 at tt, ss_hot and ff_cold and 11 at ss_cold.
- Over 30 mismatch seeds at tt, vpd at code 9 less M1b's Vgs at 0.8 mA has a sigma of 8.1 mV (7.0 mV of it from the replica), so 3 sigma moves the best code by 1.4 codes at tt and 2 codes at ss_cold. The best code then stays within 6 to 13.

The top of the string (code 15, also the idac node) reaches 0.84 V at ss_hot, 0.06 V above the 0.78 V that the bias contract asks the idac source to hold at 1.08 V. The source loses about 2% of its current there and stays in saturation. At ss_cold the top is 0.78 V.
