# Noolin datasheet

Noolin is a single-ended common-gate LNA hard macro in IHP SG13G2 for the 6.0 to 8.5 GHz receiver of a UWB impulse-radar sensor. An auxiliary transistor (M1b) at the drain of the input device post-distorts the stage, and a 4-bit code sets M1b's gate so that each part can be trimmed to its highest IIP3. The macro runs from 1.2 V and drives the sg13_lv transconductor pair of the next mixer. A pin en powers it down between the radar's frames. The core (input device, M1b, folded-cascode PMOS, bias generator and trim DAC) is drawn. The four inductors (Ls, L2, Ld and Lo) are lumped models with a Q of 10 at 7.25 GHz outside the core.

Every figure below names its source. "Extracted" is the flat extraction of the drawn core (Magic, 386 MOS fingers, 25 resistors and capacitors of the kit and 759 wiring capacitors) with the lumped inductors around it and the mixer's input pair as the load. "Model" is the Verilog-A model of the core (described in the note of that title), set up from the extraction at the same corner. The specification rows and the power-down rows come from the sign-off run of commit b71aafe (`.ci/run` on a clean clone) (`signoff run` on signoff/noolin.toml and signoff/noolin_core.toml, build/signoff), the curves from the recorded runs in doc/runs.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | input | 50-ohm RF input, AC-coupled inside the macro |
| out | output | to the mixer transconductor, DC near 0 V through Lo, to be AC-coupled |
| code0 to code3 | input | trim code, static CMOS levels (0 or VDD), code0 the least significant bit; 0000 turns M1b off |
| en | input | static CMOS level; VDD runs the macro, 0 powers it down |
| vdd | supply | 1.2 V |
| vss | ground | |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| source impedance | | 50 | | ohm |
| trim code | 0 | 10 (default) | 15 | |
| RF input, each of two tones | | | -20 | dBm |

Every row is judged at the four signed-off corners. The small-signal rows and the off current are also held at fast transistors with bcs passives, 85 C and 1.32 V, where M1a's gm and the leakage peak.

| corner | process | supply (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 85 | wcs |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |

Four crossings that these corners leave out are recorded on the extracted core in doc/runs/crossings.md (run on commit de30c9f). They are slow and cold transistors with typical passives, fast and hot transistors at 1.08 V, and slow or fast transistors each with the other extreme of the passives. At each of them the start-up, S-parameter, noise, wake and trim benches ran once. Every row of those benches that holds at every corner met its limit there, except the NF stretch aim of 4.0 dB, which two crossings missed (4.23 dB at the highest). The model agreed with the transistors within 0.96 dB at each. The function, power and mismatch benches did not run at the crossings, and the improvement over code 0 is judged at tt only.

At fast transistors with bcs passives, 85 C and 1.32 V, S11 reads -7.06 dB in the sign-off run, inside the specification's -7 dB by 0.06 dB, and the performance table gives the other figures of that case. The start-up, trim, function and power benches did not run there.

## Performance

Each row of the specification is given at its worst corner, with the typical figure where it differs. Small-signal rows are the worst over all 16 codes.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| gain, 6.0 to 8.5 GHz | 12 dB or more | 15.07 dB (15.36 dB at tt) | ff_cold | extracted, .ac |
| S11, 6.0 to 8.5 GHz | -7 dB or less | -7.98 dB (-8.91 dB at tt) | ff_cold | extracted, .ac |
| Rollett k, 0.5 to 20 GHz | above 1 | 14.2 (15.9 at tt) | ff_cold | extracted, .sp |
| abs(Delta), 0.5 to 20 GHz | below 1 | 0.804 (0.799 at tt) | ss_cold | extracted, .sp |
| NF, 6.0 to 8.5 GHz | 5.0 dB or less | 4.71 dB (3.96 dB at tt) | ss_hot | extracted, .noise |
| NF, stretch | 4.0 dB or less | 4.71 dB, missed | ss_hot | extracted, .noise |
| S11 at fast, 85 C, 1.32 V | -7 dB or less | -7.06 dB | ff_cold at 85 C | extracted, .ac |
| gain, NF, Rollett k and abs(Delta) there | as above | 15.41 dB, 4.15 dB, 13.3, 0.795 | ff_cold at 85 C | extracted |
| IIP3 at 7.25 GHz after trim | -4 dBm or more | 10.42 dBm (16.64 dBm at tt) | ss_cold | extracted, transistor two-tone |
| IIP3 after trim, stretch | +2 dBm or more | 10.42 dBm, met | ss_cold | extracted, transistor two-tone |
| IIP3 improvement over code 0 | 5 dB or more | 5.77 dB (code 0 reads 10.87 dBm) | tt | extracted, transistor two-tone |
| model agreement at the trimmed code | 1.5 dB or less | 1.39 dB (0.99 dB at tt) | ff_cold | model against extracted |
| IIP3 after trim over 30 mismatch samples | -6 dBm or more | 15.38 dBm lowest (sample 13) | tt | model, set up from each sample's extraction |
| the same before trim, at the default code | printed | 13.31 dBm lowest (sample 16) | tt | model, set up from each sample's extraction |
| supply power, default code | 13 mW or less | 11.25 mW | tt | extracted, transient |
| tone gain after a cold start | 12 dB or more | 17.30 dB (17.72 dB at tt) | ff_cold | extracted, transient |
| the same on the drawn core's own configuration | 12 dB or more | 17.30 dB | ff_cold | extracted, transient |
| supply current 10 us after the supply ramp | 1 mA or more | 5.55 mA (9.38 mA at tt) | ss_cold | extracted, transient |
| settling after the supply ramp | 10 us or less | 0.21 us (0.11 us at tt) | ss_cold | extracted, transient |

The two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, each the available power from a 50-ohm source, and IIP3 is referred to the available power of one tone and read on the weaker side. It runs the trapezoidal rule (note on the integration method of the two-tone). Lo tunes the output stage's product against M1b's (note on post-distortion and the output tank). The core is 222.1 by 253.2 um (56231 um2).

## Trim and model by corner

The trim search sets up the model at every code from short DC and AC benches of the extracted core and picks the code whose model two-tone reads the highest IIP3. Transistor two-tones at that code and at the codes beside it confirm it, and the trim keeps the best of them. Gain and noise figure at 7.25 GHz are read at the kept code with the mixer load in place. The model's gain matches the transistors' at 7.25 GHz by construction, and its input noise source is set from the transistors' .noise.

| corner | model's pick | kept code | IIP3, transistors | IIP3, model | model error | gain at 7.25 GHz | NF at 7.25 GHz |
|---|---|---|---|---|---|---|---|
| tt | 9 | 10 | 16.64 dBm | 15.65 dBm | 0.99 dB | 17.75 dB | 3.52 dB |
| ss_hot | 15 | 15 | 10.70 dBm | 10.57 dBm | 0.13 dB | 17.94 dB | 4.16 dB |
| ss_cold | 13 | 13 | 10.42 dBm | 10.16 dBm | 0.25 dB | 17.66 dB | 3.49 dB |
| ff_cold | 8 | 8 | 15.81 dBm | 17.20 dBm | 1.39 dB | 17.41 dB | 3.03 dB |

The model's improvement over code 0 at tt is 5.06 dB. Code 0 parks M1b's gate at VSS, which turns M1b off and is also the lowest-power setting. Codes 1 to 15 step M1b's gate up an rppd string that sits on a diode-connected replica of M1b. The recorded IIP3 sweep (doc/runs/iip3_sweep.md, run on commit de30c9f) puts the transistors' best code at 10, 15, 13 and 8 at the four corners, so the trim keeps the best code at every corner. At ss_hot the best code is the window's top, on a peak that stays within 0.4 dB over codes 12 to 15. Over the mismatch samples at tt the trim picked codes 7 to 13 (10 samples at the default code 10). At ss_cold the same run picked codes 9 to 15, with 20 of 30 above code 12 (doc/runs/mismatch_ss_cold.md, run on commit de30c9f), so the window does not hold the slow, cold corner's spread within codes 2 to 12. That case stays in signoff/pending.

A part is trimmed once, at one temperature, and the code stays. For the slow part (ss, 1.08 V, wcs passives) the two signed-off temperatures give the loss against a trim at the temperature of use. The figures are transistor two-tones from the recorded IIP3 sweep (doc/runs/iip3_sweep.md, run on commit de30c9f, extracted).

| trimmed at | code kept | run at | IIP3 at that code | best IIP3 there | given away |
|---|---|---|---|---|---|
| -20 C (ss_cold) | 13 | 85 C (ss_hot) | 10.47 dBm | 10.70 dBm (code 15) | 0.23 dB |
| 85 C (ss_hot) | 15 | -20 C (ss_cold) | 10.29 dBm | 10.42 dBm (code 13) | 0.13 dB |

The peaks at the slow corners are flat within 0.4 dB over codes 12 to 15, so a trim at either temperature holds at the other within a quarter dB. The fast part has only one signed-off temperature (ff_cold), so no pair is given for it.

## Low-noise setting

Code 0 turns M1b off. It then adds no channel noise at x and loads x less, so code 0 is the lowest-noise setting at every corner, at the cost of the post-distortion. The noise figures are the worst over 6.0 to 8.5 GHz from the noise bench of the sign-off run of commit b71aafe (`.ci/run` on a clean clone), and the IIP3 figures are transistor two-tones from the recorded IIP3 sweep on commit de30c9f, all extracted.

| corner | NF at code 0 | NF at the noisiest code | IIP3 at code 0 | IIP3 after trim (code) |
|---|---|---|---|---|
| tt | 3.42 dB | 3.96 dB (code 15) | 10.87 dBm | 16.64 dBm (10) |
| ss_hot | 4.22 dB | 4.71 dB (code 15) | 6.65 dBm | 10.70 dBm (15) |
| ss_cold | 3.71 dB | 4.08 dB (code 15) | 8.37 dBm | 10.42 dBm (13) |
| ff_cold | 2.92 dB | 3.48 dB (code 15) | 14.36 dBm | 15.81 dBm (8) |

Code 0 meets the specification's IIP3 limit of -4 dBm at every corner, so a receiver that needs its lowest noise figure more than the trimmed IIP3 can run there.

## Large-signal behaviour

These figures come from the recorded power sweeps at tt on the extracted core (doc/runs/power_sweep.md at the default code 10 and doc/runs/power_sweep_code7.md at code 7, both run on commit de30c9f), each against code 0. Output levels are the power that v(out) would deliver into 50 ohm. Rows read above the rated input of -20 dBm a tone are given for reference only.

| figure | code 10 | code 7 | code 0 |
|---|---|---|---|
| gain of a -35 dBm tone at 7.25 GHz | 17.75 dB | | |
| input-referred 1-dB compression point | about -3.4 dBm | | |
| IIP3 read with -35 dBm tones at 0.25 ps steps | 13.04 dBm | 15.91 dBm | 12.91 dBm |
| IIP3 read with -20 dBm tones | 16.64 dBm | 13.51 dBm | 10.87 dBm |
| IIP3 read with -15 dBm tones | 9.63 dBm | 8.63 dBm | 7.04 dBm |
| IIP3 read with -10 dBm tones | 4.66 dBm | 4.39 dBm | 3.12 dBm |

The trim's code 10 is the best at the specification's -20 dBm tones, where fifth-order terms carry about a third of the third-order product. With -35 dBm tones, in the cubic range, code 7 is the best, about 3 dB over code 0, and code 10 reads 0.13 dB over it. The power sweeps read these at 2 ps steps as 16.38, 13.80 and 12.43 dBm. The -35 dBm row above comes from the recorded band run (doc/runs/iip3_band.md, `make iip3-band` on commit de30c9f, extracted), which halved the step down to 0.25 ps until each figure moved by less than 0.1 dB. Codes 10 and 0 converged there. Code 7 had not (16.11 dBm at 0.5 ps), and a run of the same bench at 0.125 ps by `signoff sim` read 16.20 dBm for code 7 and 12.83 dBm for code 0, 3.37 dB apart. The input-referred 1-dB compression point lies near -3.4 dBm, above the rated input of -20 dBm a tone, and is given for reference only.

## IIP3 across the band

A UWB pulse fills 6.0 to 8.5 GHz, and the post-distortion is tuned at 7.25 GHz. The figures below are transistor two-tones with -20 dBm tones 100 MHz apart, on the extracted core at the default code 10 and at code 0, from the recorded band run (doc/runs/iip3_band.md, `make iip3-band` on commit de30c9f, 2 ps steps).

| corner | tones | IIP3 at code 10 | IIP3 at code 0 | improvement |
|---|---|---|---|---|
| tt | 6.0 and 6.1 GHz | 10.92 dBm | 10.59 dBm | 0.33 dB |
| tt | 7.2 and 7.3 GHz | 16.64 dBm | 10.87 dBm | 5.77 dB |
| tt | 8.4 and 8.5 GHz | 9.04 dBm | 5.42 dBm | 3.61 dB |
| ss_hot | 6.0, 7.2, 8.4 GHz | 9.59, 9.88, 5.51 dBm | 9.09, 6.65, 2.91 dBm | 0.50, 3.23, 2.60 dB |
| ss_cold | 6.0, 7.2, 8.4 GHz | 8.40, 10.11, 6.29 dBm | 7.38, 8.37, 5.33 dBm | 1.03, 1.73, 0.96 dB |
| ff_cold | 6.0, 7.2, 8.4 GHz | 11.75, 14.62, 12.40 dBm | 11.75, 14.36, 8.36 dBm | -0.01, 0.27, 4.04 dB |

IIP3 stays above 5.5 dBm across the band at every corner, well above the specification's -4 dBm, but the improvement is narrow. At 6.0 GHz code 10 buys 0.33 dB at tt, against the 3 dB that the plan aims at. The corners run at code 10 here, not at their trimmed codes, so their improvement at 7.25 GHz is lower than after trim.

![IIP3 against frequency](plots/iip3_band.png)

## Power-down

With en low, bias_gen clamps the beta multiplier's gate lines to their rails, vb1 to VSS, vb2 and the DAC's PMOS gate line to VDD, and vpd to VSS, and it turns the start-up off. Every device then sits at zero gate drive, and the supply current is leakage. When en rises the clamps let go, the start-up kicks the beta multiplier, and the bias lines settle. The design is described in the note on the power-down and wake-up.

The wake time runs from the rise of en (a 100 ps edge through 1 kOhm, with VDD steady) until vb1, vb2, the idac gate and vpd stay within their bands. Each band is the offset of its line that moves the gain by a quarter dB at that corner, capped at 50 mV, so the four lines together move the gain by 1 dB at most. A -30 dBm tone over 40 periods, 1 us after the rise of en, confirms the gain. The figures below come from the wake bench in the sign-off run of commit b71aafe (`.ci/run` on a clean clone), extracted, at the default code 10.

| corner | supply current with en low | wake time | vpd within half a DAC step | tone gain 1 us after en rises | settled gain, .ac | tone gain after a cold start |
|---|---|---|---|---|---|---|
| tt | 0.16 uA | 0.27 us | 0.35 us | 17.70 dB | 17.75 dB | 17.72 dB |
| ss_hot | 0.45 uA | 0.40 us | 0.50 us | 18.02 dB | 18.07 dB | 18.05 dB |
| ss_cold | 0.002 uA | 0.48 us | 0.59 us | 17.70 dB | 17.76 dB | 17.73 dB |
| ff_cold | 0.07 uA | 0.18 us | 0.24 us | 17.28 dB | 17.32 dB | 17.30 dB |
| ff, 85 C, 1.32 V | 5.99 uA | 0.18 us | 0.24 us | 17.55 dB | 17.59 dB | not run |

The limits are the project's own: 10 uA with en low, at every corner and at the fast, hot, high-supply case where leakage peaks, and 1 us to wake. The last column is the function bench's cold start of the supply. vpd comes back within half the DAC's smallest step (4.25 mV) about 0.1 us after the bias lines, so the trimmed IIP3 is back well inside the microsecond.

## Curves

![Gain against frequency](plots/gain_frequency.png)

Gain against frequency at each corner's picked code, extracted (doc/runs/frequency.md). The band is shaded.

![S11 against frequency](plots/s11_frequency.png)

S11 against frequency at each corner's picked code, extracted (doc/runs/frequency.md).

![NF against frequency](plots/nf_frequency.png)

NF against frequency at each corner's picked code, from .noise on the extracted core (doc/runs/frequency.md).

![IIP3 against code](plots/iip3_code.png)

IIP3 against trim code at every corner, from a transistor two-tone at each code on the extracted core (solid) and from the model (dashed), with the search's pick starred (doc/runs/iip3_sweep.md).

![Output levels against input power](plots/power_sweep.png)

Fundamental and third-order product against input power at tt at the default code 10 and at code 0, with the single-tone output and its 1-dB compression point, extracted (doc/runs/power_sweep.md).

![IIP3 over mismatch](plots/mismatch_iip3.png)

IIP3 after and before trim over the 30 fixed-seed mismatch samples at tt, from the model set up from each sample's extraction (sign-off run of commit b71aafe).

![Gain through the wake-up](plots/wake_envelope.png)

Gain of a -30 dBm 7.25 GHz tone over 40-period windows every 20 ns after en rises, at tt and ss_cold, extracted, from a transient at 8 ps steps with the trapezoidal rule (doc/runs/wake_envelope.md, run on commit de30c9f). The gain is within 1 dB of its settled value from 200 ns on at tt and from 320 ns on at ss_cold, after an overshoot of up to 0.9 dB while vpd is still rising. M1b below its trimmed gate voltage loads x less, as at code 0, where the S-parameter bench of the sign-off run reads 0.65 dB more gain than at code 10 (lowest in the band, tt). At 8 ps steps the transient reads 0.1 dB above the .ac gain once settled, which is the integration.

![Drawn core](layout.png)

The drawn core, 222.1 by 253.2 um.
