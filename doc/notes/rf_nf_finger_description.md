# Noise figure of the finger-by-finger description

## What failed
The first cut described M1a, M1b and M2 as single many-finger instances with the kit's default pre_layout=1. Described as the extraction simulates them (one kit device with m, ng=1, pre_layout=0, the shared-diffusion areas of the drawn fingers, rfmode=1), the noise bench read 4.60 dB at tt and 5.18 dB at ss_hot, against the 4.91 dB of the first cut at ss_hot. The drawn core's extraction, with the first cut's sizes, read 4.45 dB at tt and 5.15 dB at ss_hot, so the row failed at ss_hot once the layout was in.

## Cause
We split F - 1 by device at ss_hot and the top code (noise bench deck with every contribution printed, 7.25 GHz and 6 GHz, schematic of the finger description).

| contribution | 7.25 GHz | 6 GHz, code 15 | 6 GHz, code 0 |
|---|---|---|---|
| M1a (channel 0.46, induced gate 0.16) | 0.68 | 0.65 | 0.65 |
| M2 | 0.30 | 0.64 | 0.42 |
| Ro | 0.36 | 0.45 | 0.35 |
| M1b | 0.25 | 0.25 | |
| inductors | 0.25 | 0.27 | 0.26 |
| F - 1 | 1.86 | 2.30 | 1.71 |

M1b costs about 0.9 dB at the band edge. Besides its own channel noise it loads x, so less of M1a's current reaches y and M2's and Ro's noise weigh more. On the extraction, with vpd forced, M1b already costs 0.56 dB at 0.70 V, and each further 10 mV costs about 0.02 dB, so narrowing the window alone could not close the row.

## Fix
- M1b is two fingers of 1.25 um instead of 1.75 um. At the same vpd the extraction at ss_hot reads 0.37 dB lower at 8.5 GHz.
- MN3 of bias_gen has 42 fingers instead of 26, which raises M2's current from 3.5 mA to 5.1 mA at tt. The first step (34 fingers) took about 0.1 dB from M2's share at ss_hot and the second another 0.075 dB. Together they add about 1.9 mW.
- Ro is 280 ohm, which moves M1b's peak and so the window down (note on the trim window on the extracted core). At the same vpd it costs 0.1 dB, and the lower window returns it.
- We moved Cin's bottom plate (32 fF to the substrate) from s to rfin on a copy of the extraction. NF moved by 0.01 dB, so the drawing was not changed.
- Retuning Ls, L2 or Ld by 0.1 to 0.25 nH moved the worst edge between 6 and 8.5 GHz but lowered the worst figure by 0.02 dB at most, so the inductors are unchanged.

With these changes the extracted noise bench reads 4.19 dB at tt, 4.84 dB at ss_hot, 4.18 dB at ss_cold and 3.71 dB at ff_cold, worst over the band and all codes (sign-off run of the clean clone).

## Schematic and extraction
The input match and the pi-network are now tuned on the drawn capacitances (87 fF at s, 55 fF at x, 20 fF at y and 19 fF at out). The schematic without any wiring therefore reads higher than the extraction at ss_hot, 5.27 dB against 4.84 dB, with Ro at 280 ohm and the final window (`signoff sim --schematic` of the noise bench). At the other corners the schematic reads 4.62 dB (tt), 4.57 dB (ss_cold) and 4.05 dB (ff_cold). The 4.7 dB that the plan set for the schematic description is therefore not met on a wireless schematic. The row binds on the extraction, where it is met at every corner.
