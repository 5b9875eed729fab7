# Post-distortion and the output tank

## What failed
Row pd_improvement read 4.63 dB at tt in the sign-off run of commit f6340ef, against the specification's 5 dB and the 6 dB that we aim at. With the search's neighbours confirmed on the transistors the same circuit keeps code 8 and reads 4.84 dB (15.06 against 10.22 dBm). A phase section in M1b's gate feed could not close the gap (note on the phase section in M1b's gate feed), because the two sides of the total product at code 0 lie 31 degrees apart while M1b's share turns both sides alike.

## Cause
We took each product at out over the tones at out (the product at 7.1 GHz over the square of the 7.2 GHz tone times the conjugate of the 7.3 GHz tone, the 7.4 GHz product likewise). M1b's share is a code's figure less code 0's. The magnitudes are in 1e-3 per V^2 and the angles in degrees.

| Lo | side | total at code 0 | M1b's share at code 8 | left at code 8 |
|---|---|---|---|---|
| 12 nH | lower | 11.34 at 158.3 | 9.00 at 6.1 | 5.39 at 107.1 |
| 12 nH | upper | 12.32 at -170.3 | 8.74 at 2.6 | 3.80 at -153.9 |
| 9 nH | lower | 10.24 at 163.7 | 9.05 at 5.5 | 3.83 at 102.3 |
| 9 nH | upper | 11.89 at -164.6 | 8.82 at 2.2 | 3.87 at -133.1 |

- The two-tone's IIP3 is the weaker side's. At 12 nH code 8 leaves 40% more product on the lower side than on the upper, so the lower side sets the figure.
- Lo sets the phase of the swing at out against the current into out, and M2's product follows that swing (note on output-node distortion missing from the trim composition). At 9 nH the total at code 0 turns by 5 degrees on both sides and shrinks by 10% on the lower side, while M1b's share stays where it was. Code 8 then leaves the same product on both sides.
- The 31 degrees between the sides of the total stay. They bound what any single turn of M1b can cancel.

## Attempts
Each figure is the transistor two-tone of the trim bench (-20 dBm tones, trapezoidal rule) at tt, one code a run, on the extraction of commit e0a724f. The inductor values were set in the deck, and a capacitor at x was added to the deck beside the core. The IIP3 is the lower side's figure in dBm, and the improvement is the best code's less code 0's. Where the codes were run on a grid of two, the best code is the best of the grid.

| change | code 0 | best code | IIP3 there | improvement | kept |
|---|---|---|---|---|---|
| none (L2 1.1 nH, Ld 1.4 nH, Lo 12 nH) | 10.22 | 8 | 15.06 | 4.84 dB | |
| Ld 1.2 nH, codes on a grid of two | 9.79 | 6 | 13.42 | 3.63 dB | no |
| Ld 1.7 nH, the same | 9.02 | 12 | 16.27 | 7.25 dB | no, the peak moves four codes up |
| 20 fF at x, the same | 8.30 | 12 | 15.56 | 7.26 dB | no, the peak moves four codes up |
| 20 fF at x and L2 1.0 nH, the same | 9.44 | 10 | 15.37 | 5.92 dB | no |
| Lo 16 nH, the same | 10.36 | 8 | 14.19 | 3.83 dB | no |
| Lo 10 nH | 10.20 | 8 | 15.86 | 5.67 dB | no |
| Lo 9 nH | 10.24 | 8 | 16.38 | 6.14 dB | yes |
| Lo 7.5 nH | 10.50 | 8 | 16.46 | 5.96 dB | no |

- Ld and a capacitor at x reach more than 6 dB only by lowering code 0 by 1.2 to 1.9 dB, and their peak sits four codes higher. The slow corners' peaks already lie at codes 12 to 13, so the window could not follow.
- Lo moves neither code 0 nor the peak's code. It is an inductor outside the core, so the drawing is unchanged.
- NF at ss_hot reads 4.89 dB at Lo 9 nH (noise bench, extraction), as it did at 12 nH. The lowest gain in the band at ss_hot reads 16.46 dB and S11 -10.08 dB there (S-parameter bench).

At the other corners the transistors read, in dBm:

| corner | code 0 | codes around the peak | best code |
|---|---|---|---|
| ss_hot | 6.44 | 10.78 (9), 11.13 (10), 11.44 (11), 11.69 (12), 11.89 (13), 12.03 (14), 12.11 (15) | 15 |
| ss_cold | 7.75 | 9.66 (10), 9.87 (11), 10.00 (12), 10.04 (13), 9.99 (14), 9.89 (15) | 13 |
| ff_cold | 13.28 | 14.71 (6), 15.56 (7), 15.96 (8), 14.94 (9), 13.97 (10) | 8 |

The slow corners' peaks are flat, within 0.4 dB over codes 11 to 15 at ss_hot and within 0.2 dB over codes 11 to 15 at ss_cold. At Lo 10 nH ss_hot peaks at code 14.

## Small tones
With -35 dBm tones at Lo 9 nH the same bench reads 12.09 dBm at code 0 and 15.15, 17.09, 15.50, 14.25 and 13.30 dBm at codes 5 to 9. The best code is 6, 5.00 dB over code 0, while code 8, the pick at -20 dBm, gives 2.16 dB.

| side | total at code 0 | M1b's share at code 6 | left at code 6 |
|---|---|---|---|
| lower | 6.62 at 156.3 | 7.02 at -0.4 | 2.79 at 69.8 |
| upper | 7.74 at -157.0 | 6.16 at -0.4 | 3.21 at -107.6 |

The code-0 product per V^2 is about 55% larger at -20 dBm than at -35 dBm, so fifth-order terms carry about a third of it at the bench's level, and the pick at -20 dBm lies two codes above the third-order null. The specification binds the improvement with -20 dBm tones.

## The gate of M2 at the difference tone
We also looked at what sets the 31 degrees between the sides. A 1 nF capacitor added from each bias line to VSS in a copy of the extraction (-35 dBm tones, Lo 9 nH, codes 0, 7 and 8) changed the best figure at code 7 from 15.50 dBm to 15.15 dBm on vb1, to 16.55 dBm on vb2, and to 15.52 dBm on vpd. vb2 is held by 3 pF and MR2's diode, about 450 ohm at 100 MHz.

| vb2 at the difference tone | code 0 | code 6 | code 7 | code 8 | best over code 0 |
|---|---|---|---|---|---|
| as drawn | 12.09 | 17.09 | 15.50 | 14.25 | 5.00 dB |
| 10 pF added | 11.69 | 15.73 | 16.23 | 15.00 | 4.54 dB |
| 30 pF added | 11.60 | 15.46 | 16.57 | 15.22 | 4.96 dB |
| 200 ohm through 1 nF added | 12.14 | 17.11 | 15.47 | 14.14 | 4.98 dB |

A lower impedance at vb2 moves the best code at -35 dBm from 6 to 7 but does not raise the improvement, and with 30 pF the -20 dBm improvement falls to 5.66 dB (code 9). We kept vb2 as drawn.

## Result at Lo 9 nH
With Lo at 9 nH and the default code 8 (circuit of commit c625207), the trim bench on the extraction (`signoff sim signoff/noolin.toml trim --corner CORNER`, search on the model, transistor two-tones at the search's code and its neighbours) read:

| corner | search's code | kept code | transistors | model | model error | code 0 |
|---|---|---|---|---|---|---|
| tt | 8 | 8 | 16.38 dBm | 15.37 dBm | 1.01 dB | 10.24 dBm |
| ss_hot | 14 | 15 | 12.11 dBm | 11.84 dBm | 0.27 dB | |
| ss_cold | 13 | 13 | 10.04 dBm | 10.03 dBm | 0.01 dB | |
| ff_cold | 7 | 8 | 15.96 dBm | 16.21 dBm | 0.25 dB | |

pd_improvement read 6.14 dB at tt. The best code at ss_hot is the window's top, and at ss_cold it lies one code above the 2 to 12 that we aim at (note on the trim window at the slow, cold corner). NF at ss_hot stayed at 4.89 dB.

## Design kept
NF then had to come down to the plan's 4.7 dB, and M1b's share paid (note on the noise figure against the plan's budget). M1b is two 1.0 um fingers, MN3 raises M2's current to about 6.1 mA, and Lo went down again, to 6 nH, which turned the sides back together after each narrowing of M1b. Ls is 2.1 nH. The default code is 10, the trim's pick at tt. The trim bench on the extraction of that design (circuit of commit f84e0b1) read:

| corner | search's code | kept code | transistors | model | model error | code 0 |
|---|---|---|---|---|---|---|
| tt | 9 | 10 | 17.06 dBm | 15.99 dBm | 1.07 dB | 10.94 dBm |
| ss_hot | 15 | 15 | 10.81 dBm | 10.75 dBm | 0.06 dB | |
| ss_cold | 13 | 13 | 10.72 dBm | 10.45 dBm | 0.27 dB | |

pd_improvement reads 6.11 dB at tt. The sign-off run's figures at every corner are in the datasheet.

With -35 dBm tones the same two-tone deck (one code a run, on the extraction of the same circuit) reads 12.44 dBm at code 0 and 15.39, 16.64, 15.71 and 14.58 dBm at codes 6 to 9. The best code there is 7, 4.21 dB over code 0, against 5.00 dB with the wider M1b and Lo at 9 nH. The narrower M1b paid for the noise figure with part of the small-tone improvement, and the -20 dBm pick now lies three codes above the third-order null. This stays in signoff/pending.
