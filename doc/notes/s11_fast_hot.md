# S11 at fast, hot and high supply

## What failed
The specification holds S11 to -7 dB over the band at every corner of 1.08 to 1.32 V and -20 to 85 C. The signed-off corners never put fast transistors, 85 C and 1.32 V together. Row s11_fast_hot holds the S-parameter bench there (ff_cold with temp = 85, so bcs passives), and on the extracted core with Ls at 2.1 nH it read -6.91 dB at 6.0 GHz and code 0. Codes 1 to 15 read -7.09 dB or less. Gain (15.38 dB), NF (4.18 dB), Rollett k (13.3) and abs(Delta) (0.800) held there.

## Cause
The input resistance falls as M1a's bias rises. We took the operating point and the input impedance of the extracted core at each case, at code 0.

| case | M1a current (mA) | Re(Zin) at 6.0 GHz, extracted (ohm) |
|---|---|---|
| tt | 2.93 | 23.1 |
| fast, 85 C, 1.08 V | 3.81 | 21.1 |
| fast, -20 C, 1.32 V (ff_cold) | 3.19 | 21.1 |
| fast, 85 C, 1.32 V | 4.53 | 18.9 |

Three things raise the bias together there:
- The beta multiplier's rppd is 10% low at bcs.
- Its current rises with temperature, as I R = n UT ln K of a reference near weak inversion, while M1a's gm/ID falls more slowly than 1/T.
- M1a's current rises 19% from 1.08 to 1.32 V. Half of that is the reference, through MN2's drain (with MN2's drain held at a fixed voltage the reference moved by 1.7%). The other half is M1a's DIBL, since the diode replica MR1 sits at Vds = Vgs while M1a's drain follows VDD.

Re(Zin) is not 1/gm alone. At the failing case the admittance into s at 6.0 GHz is 48.8 - j14.4 mS, so its conductance alone would give 20.5 ohm. The input resonates above the band with Ls at 2.1 nH, and the susceptance that Ls leaves at the band's low edge takes 1.6 ohm off. -7 dB needs 19.1 ohm.

## Fix
Ls is 2.35 nH. The input's resonance moves down, the susceptance at 6.0 GHz shrinks, and the bias stays as it was. Every figure below comes from `signoff sim signoff/noolin.toml BENCH --corner CORNER` on the extraction, with the trim bench at each signed-off corner.

| Ls (nH) | S11 at fast, 85 C, 1.32 V (dB) | NF at ss_hot (dB) | improvement at tt (dB) | model error at ff_cold (dB) | kept codes (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|---|---|
| 2.1 | -6.91 | 4.69 | 6.13 | 1.31 | 10, 15, 13, 8 |
| 2.3 | -7.03 | not run | 5.84 | 1.39 | 10, not run, 13, 8 |
| 2.35 | -7.06 | 4.71 | 5.77 | 1.39 | 10, 15, 13, 8 |
| 2.4 | -7.09 | 4.72 | 5.71 | 1.44 | 10, 15, 13, 8 |
| 2.5 | -7.14 | 4.73 | 5.58 | 1.45 | 10, 15, 13, 8 |

The 2.1 nH figures are those of the sign-off run of commit 55a695f and of the S-parameter bench on commit 01d9a3a. At 2.35 nH the model's error at tt falls from 1.08 to 0.99 dB, and the tones at 6.0 and 6.1 GHz gain a little more from the post-distortion than at 2.1 nH. The margin against -7 dB is 0.06 dB, at the corner of the specification's ranges where every factor of the bias adds up.

The recorded runs on commit de30c9f give the rows of signoff/pending at 2.35 nH:
- The best codes stay 10, 15, 13 and 8, and code 15 at ss_hot still gains 0.10 dB over code 14 (make iip3-sweep).
- At ss_cold 20 of 30 mismatch picks lie above code 12, against 25 (the mismatch run at ss_cold).
- The default code buys 0.33 dB at 6.0 GHz at tt, against 0.29 dB, and -0.01 dB at ff_cold, against -0.09 dB (make iip3-band).
- With -35 dBm tones code 7 reads 3.01 dB over code 0 at 0.25 ps, not converged, against 3.28 dB, and 3.37 dB at 0.125 ps. Code 10 reads 0.13 dB, against 0.26 dB, with each of its two figures converged within 0.1 dB.

## Attempts left out
A change that worsens the figure of a row listed in signoff/pending by more than a tenth is left out.

- A vb1 replica whose drain follows VDD. MR1 hung from a PMOS diode, and its current, mirrored twice, pulled vb1 down against MP3 (four devices more, drawn and extracted). M1a's supply slope at tt fell from 22% to 6% over 1.08 to 1.32 V, S11 at the failing case read -7.28 dB, NF at ss_hot 4.53 dB and the model's error 0.72 dB at tt and 1.04 dB at ff_cold. But M1a's current at 1.08 V rose by 14% at ss_hot and ss_cold, and the trim's best code at ss_cold moved from 13 to 15, the window's top (row trim_window).
- Ls at 2.5 nH. The model's error at ff_cold rose from 1.31 to 1.45 dB, 11% over row model_aim's figure.

A cascode on MN2 (MN2's drain held from a diode stacked on MN1) was tried on the schematic alone. It cut the reference's supply slope at tt from 12% to 5%, but M1a's current at the failing case fell only 1.3%, and MN2 kept 40 mV above Vdsat there.

## Why the bias cannot do it alone
A change of the bias that is a product of process, temperature and supply factors, and that leaves tt where it is, moves the slow, cold, low-supply corner up by as much as it moves the fast, hot, high-supply corner down. Every such mend of the bias therefore lifts M1a's current at ss_cold, where the trim's peak already lies above the plan's window. The replica above showed it at full strength.
