# Noolin

Noolin is a single-ended common-gate LNA hard macro in IHP SG13G2 for the 6.0 to 8.5 GHz receiver of a UWB impulse-radar sensor. An auxiliary transistor at the drain of the input device post-distorts the stage, and a 4-bit code trims its gate so that each part reaches its highest IIP3. The macro runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C and drives the sg13_lv transconductor pair of the next mixer.

```
 VDD ------------------------------+---------------+
                                   Ld              |
 rfin --Cin--+-- s  M1a  d -- x -- L2 -- y --+-- s  M2  d --+-- out --> mixer
             |      g=vb1     |              |      g=vb2   |
             Ls             M1b        (M2's C at y)   Lo || Ro
             |           (gate from x by Cc,                |
 VSS --------+            DC from the DAC)                 VSS

 bias_gen (beta multiplier, start-up) --> vb1, vb2, idac --> trim_dac --> M1b's gate
 code[3:0] --> trim_dac (code 0 turns M1b off)
```

Every block is sg13_lv transistors with the kit's rppd and cap_cmim. The inductors Ls, L2, Ld and Lo are lumped models with Q = 10 at 7.25 GHz and stay outside the core.

## Results

All figures come from the sign-off run of commit 2ae3a7d by `.ci/run` on a clean clone, on the schematic with estimated wire loads. No layout is drawn yet, so no figure is extracted. Where a row holds at every corner, the worst corner is given.

| row | limit | figure | where | source |
|---|---|---|---|---|
| gain, 6.0 to 8.5 GHz, every code | 12 dB or more | 16.9 dB (17.5 dB at tt) | ss_cold | schematic |
| S11, 6.0 to 8.5 GHz, every code | -7 dB or less | -9.3 dB (-10.6 dB at tt) | ff_cold | schematic |
| Rollett k, 0.5 to 20 GHz | above 1 | 27.5 (30.2 at tt) | ff_cold | schematic |
| abs(Delta), 0.5 to 20 GHz | below 1 | 0.71 (0.70 at tt) | ss_cold | schematic |
| NF, 6.0 to 8.5 GHz, every code | 5.0 dB or less | 4.91 dB (4.21 dB at tt) | ss_hot | schematic |
| IIP3 after trim | -4 dBm or more | 9.1 dBm (14.1 dBm at tt) | ss_cold | schematic |
| improvement over code 0 | 5 dB or more | 6.5 dB (code 0 reads 7.5 dBm) | tt | schematic |
| trim code picked | | 15 at every corner | | schematic |
| supply power, default code | 13 mW or less | 8.5 mW | tt | schematic |
| tone gain after a cold start | 12 dB or more | 17.7 dB (18.1 dB at tt) | ff_cold | schematic |
| supply current 10 us after the ramp | 1 mA or more | 4.2 mA (7.1 mA at tt) | ss_cold | schematic |
| settling after the ramp | 10 us or less | 0.14 us (0.09 us at tt) | ss_cold | schematic |
| model agreement | 1.5 dB or less | not measured, model not built | | |
| IIP3 after trim over mismatch | -6 dBm or more | not measured, bench not built | | |

The stretch rows read NF of 4.91 dB against 4.0 dB (missed) and IIP3 of 9.1 dBm against 2 dBm (met). The sign-off ends in SIGNOFF OPEN. Every item that it does not pass, and every part of the specification not built yet, stands in signoff/pending with its reason.

The noise factor at tt, default code and 7.25 GHz (the same run's noise bench, F - 1 = 1.43) splits into M1a 0.48, Ro 0.28, M2 0.23, M1b 0.23, the inductors 0.19 and the rest 0.02.

## Building and checking

| command | what it does |
|---|---|
| `make` | builds everything from source (at present the gm/ID tables in build/gmid) |
| `make check` | runs the tests (pytest) and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=noise CORNER=ss_hot` | one bench at one corner while designing |
| `make review-runs` | the runs behind the second review's cases, written to doc/runs |

`.ci/run` installs the Python packages at pinned versions, builds everything, runs `make check` and prints signoff/pending.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. `signoff` judges the benches at every corner and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one block a file: cg_stage, pd_aux, folded_cascode, bias_gen, trim_dac, the core, the macro, the inductor model and the wire-load estimates |
| benches | plain ngspice decks for signoff, the mixer load and the code pins |
| tools | gm/ID tables, the trim search with its IIP3 measurement and fits, the review runs |
| tests | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | the design review, design notes and recorded runs |
