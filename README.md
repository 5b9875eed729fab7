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

Every block is sg13_lv transistors with the kit's rppd and cap_cmim. The inductors Ls, L2, Ld and Lo are lumped models with Q = 10 at 7.25 GHz and stay outside the core. The core (M1a, M1b, M2, bias_gen and trim_dac with their capacitors and Ro) is drawn by layout/noolin_core.py, and every bench simulates its extraction.

![Drawn core](doc/layout.png)

## Results

All figures come from the sign-off runs of commits c836345 and 81f45c7 by `.ci/run` on clean clones, which read the same figures, on the extracted core (Magic's extraction of build/gds/noolin_core.gds, 369 MOS fingers, 25 resistors and capacitors of the kit, and 719 wiring capacitors). The schematic column is `signoff sim --schematic` of the same benches on the same circuits, with every RF device described finger by finger and no wiring. Where a row holds at every corner, the worst corner is given.

| row | limit | extracted | where | schematic |
|---|---|---|---|---|
| gain, 6.0 to 8.5 GHz, every code | 12 dB or more | 15.8 dB (16.2 dB at tt) | ff_cold | 15.3 dB |
| S11, 6.0 to 8.5 GHz, every code | -7 dB or less | -8.1 dB (-9.1 dB at tt) | ff_cold | -8.6 dB |
| Rollett k, 0.5 to 20 GHz | above 1 | 14.9 (16.6 at tt) | ff_cold | 32.0 |
| abs(Delta), 0.5 to 20 GHz | below 1 | 0.69 (0.68 at tt) | ss_cold | 0.69 |
| NF, 6.0 to 8.5 GHz, every code | 5.0 dB or less | 4.84 dB (4.19 dB at tt) | ss_hot | 5.27 dB |
| IIP3 after trim, transistor two-tone | -4 dBm or more | 9.4 dBm (14.7 dBm at tt) | ss_cold | |
| improvement over code 0 | 5 dB or more | 6.8 dB (code 0 reads 7.9 dBm) | tt | |
| trim code picked | | 6 at tt, 10 at ss_hot, 12 at ss_cold, 5 at ff_cold | | |
| IIP3 after trim over 30 mismatch samples, search composition | -6 dBm or more | 13.8 dBm lowest (codes 4 to 8) | tt | |
| the same at the default code 6, before trim | printed | 13.8 dBm lowest | tt | |
| supply power, default code | 13 mW or less | 10.3 mW | tt | |
| tone gain after a cold start | 12 dB or more | 17.1 dB (17.5 dB at tt) | ff_cold | |
| the same on the drawn core's own configuration (function_drawn) | 12 dB or more | 17.1 dB (17.5 dB at tt) | ff_cold | |
| supply current 10 us after the ramp | 1 mA or more | 5.1 mA (8.6 mA at tt) | ss_cold | |
| settling after the ramp | 10 us or less | 0.20 us (0.10 us at tt) | ss_cold | |
| model agreement | 1.5 dB or less | not measured, model not built | | |

The stretch rows read NF of 4.84 dB against 4.0 dB (missed) and IIP3 of 9.4 dBm against 2 dBm (met). The schematic without wiring reads a higher NF at ss_hot than the extraction, because the input and pi-network are now tuned to the drawn capacitances (87 fF at s and 55 fF at x). The mismatch rows come from the trim search's Python composition, which the Verilog-A model will replace. The sign-off ends in SIGNOFF OPEN. Every item that it does not pass, and every part of the specification not built yet, stands in signoff/pending with its reason.

Recorded runs outside CI are in doc/runs: IIP3 against code at every corner (the transistors' best code is 6 at tt, 10 at ss_hot, 11 at ss_cold and 6 at ff_cold) and the crossings of the specification's ranges.

## Building and checking

| command | what it does |
|---|---|
| `make` | builds everything from source: the gm/ID tables in build/gmid and the drawn core in build/gds |
| `make check` | runs the tests (pytest), the project's rule check on the drawn core (layout/rules.py) and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=noise CORNER=ss_hot` | one bench at one corner while designing |
| `make review-runs` | the runs behind the second review's cases, written to doc/runs |
| `make iip3-sweep` | transistor two-tone at every code and corner, written to doc/runs/iip3_sweep.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to doc/runs/crossings.md |

`.ci/run` installs the Python packages at pinned versions (gdstk from PyPI among them), builds everything, runs `make check` and prints signoff/pending. The whole of CI took 22 minutes of wall time on 8 cores for the run of 81f45c7.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11, KLayout with a Python that holds its module (`PYTHON_EXE`) for the kit's PCells, and `signoff`, the sign-off command. `signoff` judges the benches at every corner and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one block a file: cg_stage, pd_aux, folded_cascode, bias_gen, trim_dac, the core, the macro and the inductor model |
| benches | plain ngspice decks for signoff, the mixer load and the code pins |
| layout | the core's drawing (gdstk with the kit's PCells), its PNG and the project's rule check |
| tools | gm/ID tables, the trim search with its IIP3 measurement and fits, the mismatch bench, the recorded runs |
| tests | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the two configurations (noolin, kind models, and noolin_core, kind analog), the copies of the locked limits and the pending list |
| doc | the design review, design notes and recorded runs |
