# Post-distortion, attempt 3

This is the third attempt at the specification's pd_improvement row. The first cut (16 um M1b) read 3.48 dB at tt. The second (3.5 um M1b) read 3.75 dB at the search's pick (code 7), although the transistors at the window's top (code 15) gave 6.54 dB. This attempt leaves the circuit as the second attempt drew it and changes the trim search's composition, so that the search picks the code that the transistors favour.

## Design
The circuit, the DAC window and the default code (7) are those of attempt 2. The trim search keeps one ngspice deck per corner. Its composition now holds the output node's distortion:

| term | data in the search deck | fit |
|---|---|---|
| M2's current over its source and its drain | DC grid of Ld's return (y, 11 steps of 40 mV) by Lo's return (out, 21 steps of 100 mV), at the default code | total order 5 in (y - vb2, out - vb2), at most order 3 in the first |
| M2's drain charge | cdd + cgdol + cjd of M2 over a DC sweep of Lo's return (41 steps of 50 mV) | capacitance to order 4, integrated |
| the mixer's input charge | admittance at out at 7.25 GHz for 13 levels of the mixer's gate, moved by a bench current source through its 10 kOhm bias resistor | capacitance to order 3, integrated |

Both charges act at out as one charge q(v_out), since the mixer's 1 pF coupling passes its gate about 99% of out's swing. The composition differentiates the charge bin by bin and injects it through a fourth AC port (out to ground). M2's current keeps its port between y and out. Lo now returns through a 0 V bench source, as Ls and Ld already did. M1b's diagonal sweep steps 20 mV instead of 10 mV, which moves its fitted g3 by less than 0.1% and pays for part of the new runs.

## What makes the output node's product
We ran the code-0 two-tone at tt (-20 dBm per tone) with one piece at a time replaced. The products are in dBc against the tone at the same node.

| run | s | x | y | out | IIP3 (dBm) |
|---|---|---|---|---|---|
| transistors | -63.0 | -50.0 | -48.3 | -55.1 | 7.53 |
| mixer load as a linear 16 fF | -63.0 | -50.4 | -48.8 | -56.3 | 8.14 |
| mixer load as its linear admittance (7.6 fF and 10 kOhm) | -63.0 | -50.0 | -48.3 | -55.7 | 7.82 |
| Ro as an ideal 350 ohm | -63.1 | -50.2 | -48.5 | -55.4 | 7.70 |
| M2's drain held at its operating point, its current copied into out, 46.5 fF and no resistor in its place | -63.7 | -58.5 | -54.7 | -62.9 | 11.44 |
| as above, with M2's drain capacitance C(v) as a nonlinear capacitor | -63.7 | -58.5 | -54.7 | -61.7 | 10.85 |
| M2's fitted DC nonlinearity cancelled by a behavioural source beside M2 | -64.5 | -66.6 | -69.6 | -68.3 | 14.14 |

- M2's current over its drain voltage is the dominant term. Holding the drain removes 3.9 dB of IIP3, and cancelling the fitted polynomial of M2 removes 13 dB of the product at out. It also lowers the products at x and y, because M2's current reaches y as well as out.
- Over 0.8 V either side of its operating point, with gate and source held, M2's gds runs from 1.09 mS to 1.83 mS and its drain capacitance from 38.8 fF to 57.1 fF (46.5 fF at the operating point). Both rise fastest towards the saturation edge.
- The drain charge is the second term (about 0.6 dB of IIP3 at code 0). At -30 dBm, with the DC nonlinearity of M1a and M2 cancelled and the mixer and Ro linear, the product at out reads -84.8 dBc, and -93.9 dBc once the drain capacitance's nonlinear part is cancelled too.
- The mixer load matters near the null. With its linear admittance in its place the IIP3 rises by 0.3 dB at code 0, 1.0 dB at code 12 and 1.3 dB at code 15. Its input capacitance falls from 7.5 fF to 6.0 fF as its gate goes from -0.04 V to 1.54 V.
- Ro's voltage coefficient is negligible (0.17 dB at code 0).

The earlier finding that lowering Ro from 490 to 165 ohm cut the output stage's IM3 by 12 dB fits this: the term follows the voltage swing at M2's drain.

## Agreement
Node by node at code 0 (tt, -20 dBm), in dBc:

| node | transistors | composition of attempt 2 | composition now |
|---|---|---|---|
| s | -63.0 | -62.2 | -60.5 |
| x | -50.0 | -51.7 | -48.8 |
| y | -48.3 | -50.7 | -47.6 |
| out | -55.1 | -67.5 | -57.9 |

Per code at tt, from the trim bench with `--curve` on the schematic:

| code | vpd (V) | transistors (dBm) | predicted (dBm) | predicted by attempt 2 (dBm) |
|---|---|---|---|---|
| 0 | 0 | 7.53 | 8.94 | 13.83 |
| 1 | 0.720 | 9.24 | 11.34 | 13.46 |
| 3 | 0.735 | 9.91 | 12.30 | 14.95 |
| 5 | 0.750 | 10.59 | 13.27 | 16.45 |
| 7 | 0.765 | 11.28 | 14.17 | 17.36 |
| 9 | 0.780 | 11.98 | 15.00 | 16.44 |
| 11 | 0.795 | 12.68 | 15.65 | 15.25 |
| 12 | 0.803 | 13.03 | 15.89 | 14.80 |
| 13 | 0.811 | 13.38 | 16.09 | 14.43 |
| 14 | 0.818 | 13.73 | 16.24 | 14.12 |
| 15 | 0.826 | 14.07 | 16.37 | 13.86 |

Both curves rise to code 15. The composition reads 1.4 dB high at code 0 and 2.1 to 3.0 dB high from code 1 up. At code 15 its lower side (7.1 GHz) reads 18.13 dBm against 18.59 dBm on the transistors, and its upper side 16.37 against 14.07 dBm.

## Results
Each figure comes from `signoff sim` of the trim bench at one corner, on the schematic. The CPU time of the search is ngspice's for the one deck of 16 codes; the bench adds one or two transistor two-tones.

| corner | code (vpd) | iip3_dbm | iip3_off_dbm | pd_gain_db | predicted | search CPU | bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 15 (0.826 V) | 14.08 | 7.53 | 6.55 | 16.37 | 11.6 s | 28 s |
| ss_hot | 14 (0.831 V) | 9.87 | | | 11.97 | 12.6 s | 21 s |
| ss_cold | 15 (0.777 V) | 9.10 | | | 10.52 | 13.5 s | 22 s |
| ff_cold | 15 (0.817 V) | 13.56 | | | 13.01 | 11.6 s | 20 s |

The search took 11 s at tt before this attempt. The coarser M1b and M2 steps pay for most of the added DC runs and the fourth AC port. With a second ngspice run beside it on the same machine the search at tt took 14.0 s.

The transistors' best code is 15 at every corner. At ss_hot they read 9.77, 9.87 and 9.95 dBm at codes 13, 14 and 15, so the pick lies 0.08 dB below the best. At ss_cold they read 8.01, 8.54 and 9.10 dBm at codes 11, 13 and 15, and at ff_cold 12.65, 13.13 and 13.56 dBm. The best code stays at the window's top everywhere, as attempt 2 found, because the top is held near 0.84 V at ss_hot by the idac source's headroom.

## Rows
- pd_improvement is met at tt, with 6.55 dB at the search's pick.
- iip3 and iip3_stretch are met at the four corners.
- model_agreement is not measured, because the trim bench prints no model_error_db. The composition, which the Verilog-A model will carry, reads 2.3 dB high at tt, 2.1 dB at ss_hot and 1.4 dB at ss_cold, and 0.55 dB low at ff_cold. The first two exceed the 1.5 dB that the architecture aims at.
- The default code follows the search's pick at tt and is now 15.

## Not kept
We first took the M2 grid in 40 mV steps at y with a fit of total order 5 and no cap on the power of the source voltage. The predictions at codes 7 to 15 fell to between 5.6 and 10.5 dBm, against 14.2 to 16.4 dBm with a 20 mV grid, because the swing at y (about 0.13 V with margin) holds only seven grid points and the fifth power of the source voltage followed their residue. With the power of the source voltage capped at 3 the prediction moves by at most 0.05 dB between the 20 mV and 40 mV grids, and between total orders 5 and 7.

## Open
We split the transistors' product at out at code 12 by cancelling one fitted DC nonlinearity at a time, and did the same in the composition. In the normalised product (product over tone cubed, per V^2) the largest shares are about 2e-2, while the total near the null is 2.2e-3 on the lower side and 7.6e-3 on the upper side, so small errors in the shares set the offset.

| share | transistors, lower and upper side | composition, lower and upper side |
|---|---|---|
| M2 | 21.1e-3 at 173 deg, 21.7e-3 at -178 deg | 21.2e-3 at 179 deg, 20.6e-3 at -176 deg |
| M1a | 8.8e-3 at 53 deg, 5.6e-3 at 29 deg | 8.8e-3 at 48 deg, 7.1e-3 at 22 deg |
| M1b | 16.0e-3 at -20 deg, 15.2e-3 at -22 deg | 17.2e-3 at -11 deg, 16.9e-3 at -8 deg |
| the rest (charges and mixer) | 5.0e-3 at -122 deg, 5.0e-3 at -129 deg | 4.7e-3 at -128 deg, 4.9e-3 at -129 deg |

M1b's share reads 0.6 to 1 dB high and 9 to 14 degrees ahead, and M1a's upper side 2.1 dB high. These two are what remains. M1b's gate follows x within 0.1 degree at 7.25 GHz, and M1b's charge along its diagonal stays within 3.21 to 3.27 fF from 0.6 to 0.9 V, so neither explains M1b's phase.
