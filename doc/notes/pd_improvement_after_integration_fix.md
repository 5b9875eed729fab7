# Post-distortion improvement after the integration fix

## What failed
With the two-tone on the trapezoidal rule (note on the integration method of the two-tone on the extraction), the extracted core at tt read 11.35 dBm at code 0 and 14.74 dBm at its best code (6), 3.4 dB of improvement against the specification's 5 dB. The search on the model picked code 5, where the transistors read 13.79 dBm, so row pd_improvement printed 2.43 dB.

## Cause
We split the model's third-order product at 7.1 GHz at tt, code 6, by running it with one device's polynomial at a time (the mixer load, which is transistors in both decks, stays in every run):

| part | product at out (uV) | phase against the tone (deg) |
|---|---|---|
| M1a | 114 | 4 |
| M1b | 89 | -74 |
| M2 | 193 | 109 |
| charge at out | 46 | 174 |
| mixer load | 15 | -171 |
| all | 77 | 43 |

M1b's product lies opposite M2's, so the post-distortion here cancels the output stage. M1a's product lies nearly at right angles to both and stays. At code 0 M1a's product partly cancels M2's, which leaves code 0 already at 11.4 dBm. The improvement is therefore set by the phase of M1a's product against M1b's, which follows the tuning of x (c1 at 11.5 degrees).

## Attempts
Each attempt ran the trim bench on the extracted core at tt (search on the model, transistor two-tone at the pick and at code 0) and, where named, at ss_cold.

1. M1a at twice the current density (54 fingers in two rows, MR1 one finger, 4.2 mA). M1a's cubic fell from -0.46 to -0.37 A/V3, but c1 turned to 22 degrees, and the search picked code 2: 13.77 dBm against 10.93 dBm at code 0, 2.84 dB. Reverted.
2. Model what-ifs at tt, on the model alone, to find a cheaper lever. Turning M1b's gate by -10 degrees gave at most 15.8 dBm (4.4 dB). Scaling M1a's nonlinear terms by 0.6 gave 18.6 dBm at code 8 (7.2 dB). Adding 15 fF at x gave 16.1 dBm against 9.8 dBm at code 0 (6.3 dB). L2 and Ld retune x without touching the drawn core: L2 1.1 nH gave 5.5 dB and 1.15 nH gave 6.5 dB on the model.
3. L2 of 1.15 nH. The transistors read 14.17 dBm at the picked code 7 and 9.65 dBm at code 0, 4.52 dB, but the model read 2.03 dB high at the pick, over the 1.5 dB of row model_agreement, and ss_cold picked code 14. NF at ss_hot rose to 4.92 dB.
4. L2 of 1.1 nH, kept. The transistors read 14.85 dBm at the picked code 7 and 10.22 dBm at code 0, 4.63 dB. The model read 0.56 dB high at tt and 1.26 dB high at ss_cold, where the search picked code 14. NF at ss_hot is 4.89 dB.

## Where it stands
Row pd_improvement stays open at 4.63 dB, its best figure. The model shows the lever (a smaller M1a product, or x tuned so that M1a's product turns towards M1b's), but the deeper the cancellation, the further the model reads above the transistors near the peak (2.0 dB at L2 of 1.15 nH), so a design tuned further on the model alone would miss row model_agreement instead. The trim window at ss_cold now ends one code above its best code, against two codes in the plan.
