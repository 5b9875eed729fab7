# Post-distortion, attempt 2

This note describes the second attempt. The search's composition and its pick at tt changed with attempt 3, which its own note covers.

This is the second attempt at the specification's pd_improvement and nf rows. The first cut (16 um M1b) read 3.48 dB of improvement at tt and an NF of 7.43 dB at tt and 7.99 dB at ss_hot, because its M1b reached the IIP3 peak only at about 6 mS.

## Design
- M1b is 3.5 um in two 1.75 um fingers at L = 0.13 um. Cc (0.5 pF) and Rg (18 kOhm) are kept. M1b's gate capacitance is 5.3 fF at 0.85 V (5.5 fF at ff_cold), so Cc is over 80 times Cg. Rg (Cc + Cg) is 9.9 ns at tt and 8.0 ns at ff_cold, where the bcs resistor and capacitor are both low.
- The DAC's replica is one 1.75 um finger at L = 0.13 um. A 25 um by 1 um rppd offset (about 6.5 kOhm) sits between the replica and the first tap, and the 15 units are 1 um by 1 um (about 330 ohm).
- bias_gen's idac leg has its own gate line. MN4 (a copy of MN1) feeds the diode MP5, and MP4 mirrors it, both 160 um at L = 1 um (0.14 A/m). The rest of bias_gen is unchanged.
- The default code is 7, the search's pick at tt.

## Choice of M1b
We swept vpd with an ideal source on the real core (bias blocks and DAC in place, code 0, vpd forced through 1 mOhm) and ran the transistor two-tone of the trim bench at each point, with .ac and .noise at the same point. All figures are at tt unless marked.

| M1b | peak vpd | peak IIP3 | 1 dB below the top | over code 0 | gm at the peak | NF at the peak | gain at the peak |
|---|---|---|---|---|---|---|---|
| 4 um, 2 x 2 um, L 0.13 um | 0.84 V | 15.9 dBm | 0.821 to 0.875 V | 8.4 dB | 2.54 mS | 4.41 dB | 17.1 to 17.8 dB |
| 4 um, 2 x 2 um, L 0.26 um | 0.85 V | 12.1 dBm | 0.73 V to above 0.90 V | 4.7 dB | 2.06 mS | 4.22 dB | 17.5 to 18.2 dB |
| 4 um, 2 x 2 um, L 0.18 um | 0.84 V | 14.8 dBm | 0.79 to 0.89 V | 7.3 dB | 2.37 mS | 4.35 dB | 17.3 to 17.9 dB |
| 3 um, 2 x 1.5 um | above 0.90 V | 15.1 dBm at 0.90 V | 0.86 V to above 0.90 V | 7.5 dB or more | 2.09 mS | 4.22 dB | 17.5 to 18.1 dB |
| 3.5 um, 2 x 1.75 um | 0.87 V | 16.1 dBm | 0.846 to 0.897 V | 8.5 dB | 2.34 mS | 4.33 dB | 17.3 to 17.9 dB |
| 5 um, 2 x 2.5 um | 0.80 V | 14.7 dBm | 0.774 to 0.849 V | 7.2 dB | 2.95 mS | 4.59 dB | 16.8 to 17.5 dB |
| 6 um, 3 x 2 um | 0.80 V | 14.0 dBm | 0.756 to 0.831 V | not run | 3.46 mS | 4.84 dB | 16.4 to 17.1 dB |
| 8 um, 4 x 2 um, L 0.26 um | 0.73 V | 15.8 dBm | 0.71 to 0.79 V | not run | 3.36 mS | 4.82 dB | 16.5 to 17.3 dB |

Code 0 reads 7.4 to 7.6 dBm for every size. The grid steps 20 mV, and the widths are interpolated between points.

The longer L does not bring the peak down. At L = 0.26 um the cubic term past the g3 zero is too weak, and the curve flattens at 4.7 dB over code 0. A wider device at L = 0.26 um peaks lower, but only at the gm of the 6 um device at L = 0.13 um.

Two limits decide the size, and both are at ss_hot.
- With M1b off the NF at ss_hot is already 4.08 dB. The nf row holds every code, so M1b's gm at the top code must stay near 1.75 mS or below at ss_hot. The worst NF in band at ss_hot reads 4.96, 5.01 and 5.05 dB at 0.80, 0.82 and 0.84 V for the 4 um M1b, and 4.84, 4.91 and 4.99 dB at 0.80, 0.84 and 0.88 V for 3.5 um.
- The idac source must keep 100 mV over Vdsat at the string's top. PSP's Vdsat of an L = 1 um PMOS does not fall below about 0.13 V at ss_hot at any density we tried (down to 0.05 A/m), so at 1.08 V the top can reach about 0.85 V at most.

The 3.5 um M1b is the widest whose NF at ss_hot stays below 5.0 dB at the top that the idac source can hold. Its peak lies above that top at every corner:

| corner | peak vpd | peak IIP3 | 1 dB below the top | code 0 | NF at the peak |
|---|---|---|---|---|---|
| tt | 0.87 V | 16.1 dBm | 0.846 to 0.897 V | 7.5 dBm | 4.33 dB |
| ss_hot | 0.88 to 0.90 V | 10.2 dBm | below 0.80 V to above 1.0 V | 5.2 dBm | 4.99 dB |
| ss_cold | 0.82 V | 10.2 dBm | 0.78 to 0.905 V | 6.8 dBm | 4.35 dB |
| ff_cold | 0.88 V | 15.1 dBm | 0.835 V to above 0.94 V | 9.0 dBm | 3.91 dB |

## Window of the DAC
We placed the top of the window at the highest voltage that MP4 holds with 100 mV over Vdsat at ss_hot. In the bias and DAC deck:

| corner | vpd code 1 | vpd code 8 | vpd code 15 | step | idac | MP4 Vsd - Vdsat |
|---|---|---|---|---|---|---|
| tt | 0.720 V | 0.773 V | 0.826 V | 7.6 mV | 23.2 uA | 257 mV |
| ss_hot | 0.736 V | 0.787 V | 0.838 V | 7.3 mV | 20.8 uA | 105 mV |
| ss_cold | 0.707 V | 0.742 V | 0.777 V | 4.9 mV | 14.0 uA | 207 mV |
| ff_cold | 0.704 V | 0.761 V | 0.817 V | 8.0 mV | 26.5 uA | 400 mV |

MP4's Vdsat is 0.118, 0.136, 0.096 and 0.103 V at the four corners. MN4 keeps at least 0.54 V over its Vdsat. Every step lies far below the narrowest 1-dB width (51 mV at tt).

The window's top lies 40 to 65 mV below the peak at every corner, so on the transistors the best code is 15 everywhere. The architecture's rule of a best code within 2 to 14 is not met, and it cannot be met at 1.08 V with this M1b. The tt peak at code 12 would need the top near 0.90 V at tt and 0.91 V at ss_hot, which leaves MP4 about 40 mV over Vdsat.

Over 30 mismatch seeds at tt, vpd at code 15 less M1b's Vgs at 0.43 mA has a sigma of 13.2 mV (the replica 8.4 mV, M1b 4.8 mV, and the idac mirror through the 0.26 V of I.R). Three sigma is 40 mV, about five codes.

MN4's drain sits near 0.8 V, against MN1's 0.29 V, and DIBL lifts idac 35% above the reference current. At tt, idac reads 20.7, 23.2 and 25.5 uA at 1.08, 1.2 and 1.32 V, and code 15 moves from 0.789 to 0.861 V. The first cut's code 15 moved from 0.778 to 0.819 V.

## Results
Each figure comes from `signoff sim` of one bench at one corner, on the schematic.

| bench | corner | figures | CPU time |
|---|---|---|---|
| trim | tt | code 7 (vpd 0.765 V), iip3_dbm 11.28, iip3_off_dbm 7.53, pd_gain_db 3.75, predicted 17.36 | 39 s |
| trim | ss_hot | code 13 (0.824 V), iip3_dbm 9.77, predicted 16.84 | 26 s |
| trim | ss_cold | code 15 (0.777 V), iip3_dbm 9.10, predicted 10.35 | 26 s |
| trim | ff_cold | code 6 (0.744 V), iip3_dbm 11.27, predicted 17.84 | 24 s |
| sparam | tt | gain_min_db 17.46, s11_max_db -10.59, k_min 30.2, delta_max 0.701 | 6 s |
| sparam | ss_hot | gain_min_db 17.34, s11_max_db -11.82, k_min 32.8, delta_max 0.709 | 7 s |
| sparam | ss_cold | gain_min_db 16.91, s11_max_db -13.29, k_min 43.5, delta_max 0.712 | 7 s |
| sparam | ff_cold | gain_min_db 17.14, s11_max_db -9.33, k_min 27.5, delta_max 0.692 | 6 s |
| noise | tt | nf_max_db 4.21 (code 15) | 5 s |
| noise | ss_hot | nf_max_db 4.91 (code 15) | 5 s |
| noise | ss_cold | nf_max_db 4.23 (code 15) | 5 s |
| noise | ff_cold | nf_max_db 3.74 (code 15) | 6 s |
| function | tt | gain_db 18.36 | 47 s |
| power | tt | power_mw 8.38 | 2 s |
| startup | tt, ss_cold | idd_ma 6.98 and 4.14, settle_us 0.09 and 0.14 | 6 s each |

At tt and code 8 the noise bench's shares of F - 1 at 7.25 GHz are M1a 0.48, Ro 0.26, M2 0.20 and M1b 0.20, against M2 0.89 and M1b 0.63 in the first cut.

With `--curve` at tt the transistor two-tone reads, in dBm, 7.53 at code 0, 9.24 at code 1, 10.59 at code 5, 11.28 at code 7, 12.33 at code 10, 13.38 at code 13 and 14.07 at code 15 (6.54 dB over code 0). It rises by 0.34 to 0.35 dB a code. The search's composition peaks at code 7 or 8 (17.4 dBm) and falls to 13.86 dBm at code 15.

## Rows
- nf is met at all four corners, with 0.09 dB to spare at ss_hot.
- gain, s11, rollett_k, rollett_delta, iip3, power and function_tt are met at the corners run.
- pd_improvement misses at tt with 3.75 dB at the search's pick (code 7). On the transistors the window's top gives 6.54 dB.
- model_agreement is not measured, because the trim bench prints no model_error_db.

The miss now comes from the search, not from the circuit. The composition holds no distortion at the output node (see the note on output-node distortion missing from the trim composition), so it underrates the output stage's product and places the null where M1b's g3 is about -1.35e-3 A/V^3. The transistors need about -2.3e-3 A/V^3. The 3.5 um M1b's fitted g3 changes by only 0.6e-4 to 1.5e-4 A/V^3 a code, against about 1.8e-3 A/V^3 a code for the 16 um device of the first cut, so the same error in the product moves the pick by about 0.1 V.

## Not kept
- A window from 0.797 to 0.821 V at tt (39 um offset, units of 2 um by 0.3 um, 1.7 mV a step) puts every code above the composition's peak. The search then takes code 1, and the two-tone reads 12.77 dBm, 5.24 dB over code 0. That window is narrower than three sigma of mismatch, so it trims nothing and passes only through the composition's error.
- The 4 um M1b at L = 0.13 um gives about 1 dB more IIP3 at the same code, but its NF at ss_hot reaches 5.05 dB at the top that the idac source can hold.

## Next attempt
- Add the output node's distortion to the composition (M2's drain and the mixer load's gate charge and current). With the transistor curve above, a composition that follows it would pick code 15 at tt and read about 6.5 dB of improvement.
- Lower the swing at out (a smaller output tank impedance or a capacitive tap). The output stage's product then shrinks, M1b's peak moves to a lower vpd within the DAC's reach, and the composition's error shrinks with it. The NF at ss_hot needs the margin that this would also give.
- Cascode MN4, or move its drain near MN1's, so that idac no longer follows VDD by 10%.
