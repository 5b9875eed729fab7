# Noolin datasheet

Noolin is a single-ended common-gate LNA hard macro in IHP SG13G2 for the 6.0 to 8.5 GHz receiver of a UWB impulse-radar sensor. An auxiliary transistor (M1b) at the drain of the input device post-distorts the stage, and a 4-bit code sets M1b's gate so that each part can be trimmed to its highest IIP3. The macro runs from 1.2 V and drives the sg13_lv transconductor pair of the next mixer. The core (input device, M1b, folded-cascode PMOS, bias generator and trim DAC) is drawn. The four inductors (Ls, L2, Ld and Lo) are lumped models with a Q of 10 at 7.25 GHz outside the core.

Every figure below names its source. "Extracted" is the flat extraction of the drawn core (Magic, 369 MOS fingers, 25 resistors and capacitors of the kit and 719 wiring capacitors) with the lumped inductors around it and the mixer's input pair as the load. "Model" is the Verilog-A model of the core (described in the note of that title), set up from the extraction at the same corner. The specification rows come from the sign-off run of commit f6340ef (`signoff run` on signoff/noolin.toml and signoff/noolin_core.toml, build/signoff), the curves from the recorded runs in doc/runs.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | input | 50-ohm RF input, AC-coupled inside the macro |
| out | output | to the mixer transconductor, DC near 0 V through Lo, to be AC-coupled |
| code0 to code3 | input | trim code, static CMOS levels (0 or VDD), code0 the least significant bit; 0000 turns M1b off |
| vdd | supply | 1.2 V |
| vss | ground | |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| source impedance | | 50 | | ohm |
| trim code | 0 | 7 (default) | 15 | |

Every row is judged at the four signed-off corners.

| corner | process | supply (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 85 | wcs |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |

The crossings that these corners leave out (slow and cold with typical passives, fast and hot at low supply, and passives against transistors) are recorded in doc/runs/crossings.md. Every row of every block held there, except model agreement at fast transistors with slow passives (2.43 dB).

## Performance

Each row of the specification is given at its worst corner, with the typical figure where it differs. Small-signal rows are the worst over all 16 codes.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| gain, 6.0 to 8.5 GHz | 12 dB or more | 15.99 dB (16.38 dB at tt) | ff_cold | extracted, .ac |
| S11, 6.0 to 8.5 GHz | -7 dB or less | -8.13 dB (-9.08 dB at tt) | ff_cold | extracted, .ac |
| Rollett k, 0.5 to 20 GHz | above 1 | 14.5 (16.2 at tt) | ff_cold | extracted, .sp |
| abs(Delta), 0.5 to 20 GHz | below 1 | 0.689 (0.676 at tt) | ss_cold | extracted, .sp |
| NF, 6.0 to 8.5 GHz | 5.0 dB or less | 4.89 dB (4.14 dB at tt) | ss_hot | extracted, .noise |
| NF, stretch | 4.0 dB or less | 4.89 dB, missed | ss_hot | extracted, .noise |
| IIP3 at 7.25 GHz after trim | -4 dBm or more | 9.64 dBm (14.85 dBm at tt) | ss_cold | extracted, transistor two-tone |
| IIP3 after trim, stretch | +2 dBm or more | 9.64 dBm, met | ss_cold | extracted, transistor two-tone |
| IIP3 improvement over code 0 | 5 dB or more | 4.63 dB, missed (code 0 reads 10.22 dBm) | tt | extracted, transistor two-tone |
| model agreement at the picked code | 1.5 dB or less | 1.26 dB (0.56 dB at tt) | ss_cold | model against extracted |
| IIP3 after trim over 30 mismatch samples | -6 dBm or more | 14.43 dBm lowest (sample 8) | tt | model, set up from each sample's extraction |
| the same before trim, at the default code | printed | 13.52 dBm lowest (sample 21) | tt | model, set up from each sample's extraction |
| supply power, default code | 13 mW or less | 10.29 mW | tt | extracted, transient |
| tone gain after a cold start | 12 dB or more | 17.33 dB (17.65 dB at tt) | ff_cold | extracted, transient |
| the same on the drawn core's own configuration | 12 dB or more | 17.33 dB | ff_cold | extracted, transient |
| supply current 10 us after the supply ramp | 1 mA or more | 5.09 mA (8.57 mA at tt) | ss_cold | extracted, transient |
| settling after the supply ramp | 10 us or less | 0.20 us (0.11 us at tt) | ss_cold | extracted, transient |

The two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, each the available power from a 50-ohm source, and IIP3 is referred to the available power of one tone and read on the weaker side. It runs the trapezoidal rule (note on the integration method of the two-tone). The improvement over code 0 stays open at 4.63 dB, with three recorded attempts (note on the post-distortion improvement after the integration fix). The core is 220.5 by 249.3 um (54966 um2).

## Trim and model by corner

The trim search sets up the model at every code from short DC and AC benches of the extracted core, picks the code whose model two-tone reads the highest IIP3, and confirms it with one transistor two-tone. Gain and noise figure at 7.25 GHz are read at the picked code with the mixer load in place. The model's gain matches the transistors' at 7.25 GHz by construction, and its input noise source is set from the transistors' .noise.

| corner | code | IIP3, transistors | IIP3, model | model error | gain at 7.25 GHz | NF at 7.25 GHz |
|---|---|---|---|---|---|---|
| tt | 7 | 14.85 dBm | 15.41 dBm | 0.56 dB | 17.67 dB | 3.59 dB |
| ss_hot | 10 | 11.26 dBm | 12.28 dBm | 1.02 dB | 17.74 dB | 4.22 dB |
| ss_cold | 14 | 9.64 dBm | 10.90 dBm | 1.26 dB | 17.29 dB | 3.63 dB |
| ff_cold | 7 | 16.53 dBm | 15.40 dBm | 1.13 dB | 17.35 dB | 3.13 dB |

The model's improvement over code 0 at tt is 5.10 dB (15.41 against 10.31 dBm). Code 0 parks M1b's gate at VSS, which turns M1b off and is also the lowest-power setting. Codes 1 to 15 step M1b's gate up an rppd string that sits on a diode-connected replica of M1b. The recorded IIP3 sweep (doc/runs/iip3_sweep.md) puts the transistors' best code at 8, 12, 13 and 8 at the four corners, and the search gives away at most 0.43 dB (ss_hot). At ss_cold the pick lies one code below the top of the window. Over the mismatch samples the search picked codes 4 to 9 (13 samples at the default code 7).

## Large-signal behaviour

These figures come from the recorded power sweep at tt on the extracted core (doc/runs/power_sweep.md, run on commit 9919f6e, whose design is that of f6340ef), at the default code 7 and at code 0. Output levels are the power that v(out) would deliver into 50 ohm.

| figure | code 7 | code 0 |
|---|---|---|
| gain of a -35 dBm tone at 7.25 GHz | 17.67 dB | |
| input-referred 1-dB compression point | -3.83 dBm | |
| output level at the compression point | +12.84 dBm | |
| IIP3 read with -35 dBm tones | 15.24 dBm | 11.91 dBm |
| IIP3 read with -20 dBm tones | 14.85 dBm | 10.22 dBm |
| IIP3 read with -15 dBm tones | 9.10 dBm | 6.60 dBm |
| IIP3 read with -10 dBm tones | 4.33 dBm | 2.65 dBm |

From -35 to -20 dBm a tone the third-order product rises about 3 dB for each dB of input at both codes, so the specification's IIP3 is read in the cubic range. Between -20 and -15 dBm the product at code 7 rises by 26 dB, so fifth-order terms take over there. A close reflector compresses the receiver near -4 dBm, well above the level where it starts to intermodulate.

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

Fundamental and third-order product against input power at tt at the default code 7 and at code 0, with the single-tone output and its 1-dB compression point, extracted (doc/runs/power_sweep.md).

![IIP3 over mismatch](plots/mismatch_iip3.png)

IIP3 after and before trim over the 30 fixed-seed mismatch samples at tt, from the model set up from each sample's extraction (sign-off run of commit f6340ef).

![Drawn core](layout.png)

The drawn core, 220.5 by 249.3 um.
