# Noise figure in low gain

## What failed
NF in low gain reads 11.00 dB at tt on the schematic (worst over every code and 6.0 to 8.5 GHz), against the plan's 10 dB. The high mode reads 3.44 dB.

## Cause
In low gain a quarter of the signal current reaches out, while the noise of Ro (370 ohm a side) and of the mixer load at out stays. Ro alone is about 1.7 dB of it: with Ro noiseless, NF at code 3 fell from 10.45 to 8.76 dB at 6.0 GHz, and from 2.85 to 2.30 dB in high gain. The worst point lies at 6.0 GHz, where the gain is lowest.

## Attempts
Each attempt ran the noise and two-tone decks at tt on the schematic, with M1b at 0.7 um and L2 at 3.2 nH, and the high mode at code 8 and the low mode at code 3. These were scratch runs outside the repository, with two-tones at 2 ps steps.

| attempt | Ro a side | NF low at code 3 | NF high at code 8 | best high-mode IIP3 over codes 0 to 12 |
|---|---|---|---|---|
| 1 | 370 ohm (2.5 um rppd) | 10.45 dB | 2.85 dB | 17.0 dBm at code 8 |
| 2 | 670 ohm (4.5 um) | 9.82 dB | 2.63 dB | 8.5 dBm at code 12 |
| 3 | 890 ohm (6 um) | 9.59 dB | 2.55 dB | 3.6 dBm at code 12 |

A larger Ro raises the swing at out, and the output stage's product then takes over the high mode, where M1b cannot reach it inside the window. Lo at 5.5 and 6 nH with Ro at 4.5 um moved NF in low gain by 0.02 dB.

## Status
We keep Ro at 370 ohm. The row nf_low stays on the pending list with its figure. A lower noise at out in low gain needs a different output stage, for example a steered Ro, which we have not tried.
