# Trim window on the extracted core

## What failed
In the first cut the transistors' best code was 15, the window's top, at every corner. Once the core was described finger by finger, and again once it was drawn, the IIP3 peak moved, and narrowing M1b for the noise figure (see the note on the noise figure of the finger description) moved it up by a further 35 to 50 mV. With Ro at 350 ohm the extracted core peaked at 0.805 V at tt and above 0.86 V at ss_hot and ff_hot_low, beyond a top that the idac source can hold at 1.08 V.

## Cause
The product that M1b cancels is mostly M2's current over its drain voltage, which follows the swing at out (note on post-distortion attempt 3). A narrower M1b needs a higher overdrive for the same cubic term. The window's top is held by MP4 of bias_gen, whose Vdsat is 0.136 V at ss_hot even in weak inversion.

## Fix
- Ro is 280 ohm instead of 350 ohm. The swing at out falls by a fifth, M2's product by about 6 dB, and the peak moves down by about 55 mV at tt and 60 mV at ss_hot. The gain falls by about 1.9 dB and the NF at the same vpd rises by 0.1 dB, which the lower window returns.
- The replica is M1b's twin (two 1.25 um fingers), beside it in the same orientation.
- The step is 12.9 mV at tt (560-ohm units) and the offset 0.126 V, so the top is 0.859 V at tt and 0.872 V at ss_hot.

## Results
The peaks come from transistor two-tones of the extracted core with vpd forced (20 mV steps, -20 dBm per tone). The window columns come from operating points of the schematic DAC, which the extraction does not change. The code is where the peak falls in the window.

| corner | replica (V) | code 1 to 15 (V) | peak vpd (V) | IIP3 at the peak (dBm) | code 0 (dBm) | code of the peak |
|---|---|---|---|---|---|---|
| tt | 0.540 | 0.679 to 0.859 | 0.75 | 14.6 | 7.9 | 6.5 |
| ss_hot | 0.557 | 0.695 to 0.872 | 0.81 | 11.6 | 7.0 | 10 |
| ss_cold | 0.587 | 0.679 to 0.798 | 0.76 | 9.5 | 5.1 | 10.6 |
| ff_cold | 0.519 | 0.662 to 0.851 | 0.74 | 17.2 | 8.5 | 6.8 |
| ff, 1.08 V, 85 C, bcs | 0.472 | 0.637 to 0.852 | above 0.78 | 11.6 at 0.78 V | 8.5 | above 10 |

- The trim bench at tt picks code 6 on the extraction, with 14.71 dBm on the transistors and 6.82 dB over code 0. The default code is 6.
- At ss_hot, ss_cold and the fast, hot, low-supply crossing the peak is broad. At ss_hot the IIP3 stays within 0.1 dB from 0.80 to 0.84 V.
- idac falls by a third at ss_cold (beta multiplier current against mobility and the wcs resistor), which shrinks the offset and the step and puts the peak at code 10 to 11 there.
- At the fast, hot, low-supply crossing the IIP3 still rose by 0.25 dB per 20 mV at 0.78 V, so its best code may lie at 13 to 15. The make target for IIP3 against code records it.
