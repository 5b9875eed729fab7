# Noolin

Noolin is a single-ended common-gate LNA hard macro in IHP SG13G2 for the 6.0 to 8.5 GHz receiver of a UWB impulse-radar sensor. An auxiliary transistor at the drain of the input device post-distorts the stage, and a 4-bit code trims its gate so that each part reaches its highest IIP3. The macro runs from 1.2 V (1.08 to 1.32 V) over -20 to 85 C and drives the sg13_lv transconductor pair of the next mixer. A pin en powers it down between the radar's frames, and it wakes within 1 us.

A differential version with a 12 dB gain step, noolin_diff, stands beside it as a first cut on its schematic (section The differential version).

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
 en --> bias_gen (en low clamps every bias line off and vpd to VSS)
```

Every block is sg13_lv transistors with the kit's rppd and cap_cmim. The inductors Ls, L2, Ld and Lo are lumped models with Q = 10 at 7.25 GHz and stay outside the core. The core (M1a, M1b, M2, bias_gen and trim_dac with their capacitors and Ro) is drawn by layout/noolin_core.py, and every bench simulates its extraction.

![Drawn core](doc/layout.png)

## Results

The datasheet (doc/datasheet.md) gives every row with its limit, figure, corner and source, the trim and model figures by corner, and the curves. All figures below come from the sign-off run of commit b71aafe (`.ci/run` on a clean clone) on the extracted core (Magic's extraction of build/gds/noolin_core.gds), with the trim search and the mismatch run on the Verilog-A model. Where a row holds at every corner, the worst corner is given.

| row | limit | figure | where | source |
|---|---|---|---|---|
| gain, 6.0 to 8.5 GHz, every code | 12 dB or more | 15.07 dB (15.36 dB at tt) | ff_cold | extracted |
| S11, 6.0 to 8.5 GHz, every code | -7 dB or less | -7.98 dB (-8.91 dB at tt) | ff_cold | extracted |
| Rollett k, 0.5 to 20 GHz | above 1 | 14.2 (15.9 at tt) | ff_cold | extracted |
| abs(Delta), 0.5 to 20 GHz | below 1 | 0.804 (0.799 at tt) | ss_cold | extracted |
| NF, 6.0 to 8.5 GHz, every code | 5.0 dB or less | 4.71 dB (3.96 dB at tt) | ss_hot | extracted |
| IIP3 after trim, transistor two-tone | -4 dBm or more | 10.42 dBm (16.64 dBm at tt) | ss_cold | extracted |
| improvement over code 0 | 5 dB or more | 5.77 dB (code 0 reads 10.87 dBm) | tt | extracted |
| model agreement at the trimmed code | 1.5 dB or less | 1.39 dB (0.99 dB at tt) | ff_cold | model against extracted |
| trim code kept | | 10 at tt, 15 at ss_hot, 13 at ss_cold, 8 at ff_cold | | model, confirmed on transistors |
| IIP3 after trim over 30 mismatch samples | -6 dBm or more | 15.38 dBm lowest (sample 13) | tt | model |
| the same at the default code 10, before trim | printed | 13.31 dBm lowest (sample 16) | tt | model |
| supply power, default code | 13 mW or less | 11.25 mW | tt | extracted |
| tone gain after a cold start | 12 dB or more | 17.30 dB (17.72 dB at tt) | ff_cold | extracted |
| the same on the drawn core's own configuration (function_drawn) | 12 dB or more | 17.30 dB | ff_cold | extracted |
| supply current 10 us after the ramp | 1 mA or more | 5.55 mA (9.38 mA at tt) | ss_cold | extracted |
| settling after the ramp | 10 us or less | 0.21 us (0.11 us at tt) | ss_cold | extracted |

The stretch rows read NF of 4.71 dB against 4.0 dB (missed) and IIP3 of 10.42 dBm against 2 dBm (met).

The project's own rows, beyond the specification, come from the same run:

| row | limit | figure | where | source |
|---|---|---|---|---|
| the model's improvement over code 0 | 2 dB or more | 5.06 dB | tt | model |
| S11 at fast, 85 C, 1.32 V, every code | -7 dB or less | -7.06 dB | ff_cold at 85 C | extracted |
| gain, NF, Rollett k and abs(Delta) there | the specification's | 15.41 dB, 4.15 dB, 13.3, 0.795 | ff_cold at 85 C | extracted |
| supply current with en low | 10 uA or less | 0.45 uA (0.16 uA at tt) | ss_hot | extracted, transient |
| the same at fast, 85 C, 1.32 V | 10 uA or less | 5.99 uA | ff_cold at 85 C | extracted, transient |
| wake-up from en, until every bias line stays within its band | 1 us or less | 0.48 us (0.27 us at tt) | ss_cold | extracted, transient |
| tone gain 1 us after en rises, against the settled gain | within 1 dB | 0.055 dB (0.045 dB at tt) | ss_cold | extracted, transient against .ac |

Every case of the recorded runs that misses a row or an aim of the plan stands in signoff/pending with its reason.

The improvement over code 0 read 4.63 dB in the sign-off run of commit f6340ef. The output tank sets the phase of M2's product against M1b's, so Lo now turns the total product at code 0 until M1b cancels it on both sides of the two-tone (note on post-distortion and the output tank). M1b is narrower and M2's current higher, so that NF keeps the plan's 4.7 dB at every corner (note on the noise figure against the plan's budget), and the trim confirms the codes beside the model's pick on the transistors.

Recorded runs outside CI are in doc/runs: IIP3 against code at every corner, transistors beside the model; the crossings of the specification's ranges; the mismatch run at ss_cold; gain, S11 and NF against frequency; the output levels against input power, at the default code and at the best code for -35 dBm tones; the gain of a tone through the wake-up from en; and IIP3 across the band for both macros, with the -35 dBm two-tones converged in the time step.

## Planted faults

| fault | what it plants | caught by |
|---|---|---|
| tests/faults/cc_to_vdd.patch | Cc's top plate on VDD instead of x, so M1b's gate no longer follows x | model_pd_improvement, the model's improvement over code 0 (about 0 dB against 2 dB) |
| tests/faults/m2_decap_to_y.patch | M2's gate decoupling returned to y | gain |
| tests/faults/startup_gate.patch | the start-up device's gate on its own source | wake_time, because the beta multiplier does not start from the held-off state of power-down (a supply ramp starts it by itself, so startup_current does not see it) |
| tests/faults/startup_in_power_down.patch | the start-up left as it was before the power-down: MPS's gate on VSS and no clamp on sense | off_current, because MST then conducts between the clamped gate lines |
| tests/faults/m1a_ties.patch | M1a's substrate ties and M2's ring dropped from the drawing | layout/rules.py (LU.b), the layout fault of noolin_core |
| tests/faults/cx_to_own_source.patch | each Cx of the differential returned to its own side's source | gain of the differential, 0.85 dB against 12 dB at tt |
| tests/faults/gain_lines_swapped.patch | the decoder's two line outputs wired to the steered cascodes in the wrong order | gain_step_low of the differential, -12.20 dB against 10.5 dB at tt |

## The differential version

noolin_diff is a second macro beside the single-ended one: a differential Noolin with a 12 dB gain step for a receiver that also meets strong echoes. Its input is a capacitor cross-coupled common-gate pair, each side post-distorted by its own M1b from one DAC, and each side's cascode is split into four slices, three of which hand their current to twins at VSS in low gain. Ls, Ld and Lo are centre-tapped pairs of the lumped Q = 10 model with a coupling of 0.6, and L2 is 3.0 nH a side. It shares bias_gen (with en) and trim_dac with the single-ended macro, and it is a first cut, simulated on its schematic at tt with wire-load estimates.

```
 rfin_p --Cin--+-- s_p  M1a_p -- x_p -- L2 -- y_p --+-- M2 slices --+-- out_p --> mixer pair
               |        gate <- Cx -- s_n    |      |    (Ld pair)   |--> twins to VSS in low gain
              Ls pair                      M1b_p                   Lo pair || Ro
               |        gate <- Cx -- s_p    |      |                |
 rfin_n --Cin--+-- s_n  M1a_n -- x_n -- L2 -- y_n --+-- M2 slices --+-- out_n --> mixer pair
                                           M1b_n                   (twins to VSS in low gain)

 bias_gen (en) --> vb1 (rppd to both M1a gates), vb2, idac --> trim_dac --> vpd --> both M1b gates
 gain, en --> gain_decoder --> gain_on, gain_off (decoupled slice gate lines, at vb2 or VDD)
```

| port | direction | use |
|---|---|---|
| rfin_p, rfin_n | input | RF input, 100 ohm differential, AC-coupled inside |
| out_p, out_n | output | RF output to the gates of the mixer pair |
| code0 to code3 | input | trim code of both M1b, one code per mode, code 0 turns M1b off |
| gain | input | high for high gain, low for the 12 dB lower gain |
| en | input | high to run, low to power down |
| vdd, vss | supply | 1.2 V |

### Results of the differential

All figures come from `signoff run signoff/noolin_diff.toml` on a clean clone of commit f52698b, on the schematic at tt. Each mode has its own code, code 6 in high gain and code 3 in low gain, picked from transistor two-tones at every code from 1 to 10.

| row | limit | high gain | low gain |
|---|---|---|---|
| gain, 6.0 to 8.5 GHz, every code | 12 dB or more (aim 14 dB) | 18.09 dB | |
| gain step at the same code, 6.0 to 8.5 GHz, every code | 10.5 to 13.5 dB | 11.57 to 12.20 dB | |
| Sdd11 (100 ohm), 6.0 to 8.5 GHz, every code | -7 dB or less | -7.74 dB | -8.08 dB |
| Rollett k, 0.5 to 20 GHz, both modes, differential and common-mode two-port | above 1 | 25.4 and 51.2 | |
| abs(Delta), the same | below 1 | 0.850 and 0.896 | |
| Sdc21 less Sdd21 at the mode's code over 30 mismatch samples | -25 dB or less | -54.65 dB | -53.31 dB |
| NF, 6.0 to 8.5 GHz, every code | 4.5 dB or less (aim 4.0 dB), 10 dB or less in low gain | 3.44 dB | 11.00 dB, missed |
| IIP3 at the mode's code, -20 dBm tones at 7.2 and 7.3 GHz | 2 dBm or more, the low mode's at least the high mode's | 14.18 dBm at code 6 | 16.56 dBm at code 3 |
| IIP3 at code 0 | printed | 8.98 dBm | 6.28 dBm |
| improvement over code 0 | 5 dB or more | 5.21 dB | 10.27 dB |
| the pick against the better neighbour | 0 dB or more | 0.39 dB | 1.21 dB |
| supply power at the mode's code | 13 mW or less | 10.89 mW | 10.87 mW |
| tone gain after a cold start of the supply | 12 dB or more | 20.18 dB | |
| tone gain 100 ns after a gain switch, against the new mode's settled gain, both ways | within 1 dB | 0.015 dB, the larger of the two | |
| wake-up from en, until the tone gain stays within 1 dB | 1 us or less | 0.098 us | |
| supply current with en low | 10 uA or less | 0.16 uA | |
| supply current 10 us after a slow and a fast supply ramp | 1 mA or more | 9.08 mA | |
| settling after the ramps | 10 us or less | 0.10 us | |

Every limit is the plan's (architecture, section Differential version with a gain step), as rows of the project's own configuration. The sign-off run of noolin_diff ends in SIGNOFF OPEN, with nf_low its one open row. Every gain is the differential voltage at the mixer pair over the incident differential wave. The gain row is the lowest over the band and every code, and the tone gains are read at 7.25 GHz at the mode's code.

The corners, the mismatch run of IIP3, the drawing of the core, the differential model and the differential's datasheet are parts not built, and they stand in signoff/pending with the row that misses. The notes in doc/notes whose names begin with diff give M1b's sizing, the product split by device in both modes, the two-tone's time step, the low mode's noise, the gain lines' charge on vb2 and each bench's CPU time with its projection to the extraction. IIP3 across the band for both macros is a recorded run (`make iip3-band`, doc/runs/iip3_band.md). On its run of commit fd3df96 at tt on the schematic, the differential's code buys 3.85, 5.21 and 2.00 dB over code 0 in high gain with tones at 6.0, 7.2 and 8.4 GHz, and 4.98, 10.27 and 1.13 dB in low gain.

## Building and checking

| command | what it does |
|---|---|
| `make` | builds everything from source: the gm/ID tables in build/gmid, the drawn core in build/gds and the Verilog-A model in build/model |
| `make check` | runs the tests (pytest), the project's rule check on the drawn core (layout/rules.py) and `signoff run` on every configuration in signoff/ |
| `make sim BENCH=noise CORNER=ss_hot` | one bench at one corner while designing |
| `make review-runs` | the runs behind the second review's cases, written to doc/runs |
| `make iip3-sweep` | transistor and model two-tone at every code and corner, written to doc/runs/iip3_sweep.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to doc/runs/crossings.md |
| `make frequency` | gain, S11 and NF against frequency at every corner's picked code, written to doc/runs/frequency.md |
| `make power-sweep` | two-tone and single-tone output levels against input power at tt, written to doc/runs/power_sweep.md |
| `make mismatch-ss-cold` | the mismatch bench's 30 fixed seeds at ss_cold on the model, written to doc/runs/mismatch_ss_cold.md |
| `make wake-envelope` | the gain of a tone every 20 ns through the wake-up from en at tt and ss_cold, written to doc/runs/wake_envelope.md |
| `make iip3-band` | transistor two-tone IIP3 with tones at 6.0, 7.2 and 8.4 GHz at the default code and code 0, for the single-ended macro at every corner and the differential in both modes at tt, and the -35 dBm two-tones against the time step, written to doc/runs/iip3_band.md |
| `make plots` | the datasheet's plots in doc/plots, from the sign-off run in build/signoff/noolin and the recorded runs (COMMIT names the run's commit once HEAD has moved on) |

`.ci/run` installs the Python packages at pinned versions (gdstk from PyPI among them), builds everything, runs `make check` and prints signoff/pending. The three configurations run side by side. The whole of `.ci/run` on a clean clone of commit b71aafe took 24.4 minutes of wall time and 163 CPU minutes on an otherwise idle machine with 8 cores (noolin's rows 18.1 minutes and its faults 3.7 minutes, noolin_core's rows 12.4 minutes, noolin_diff's rows 12.6 minutes, each beside the others), so a 2-core machine needs about 85 minutes. An earlier run of the same benches missed the budget of 200 CPU minutes, as row ci_budget of signoff/pending gives. noolin and noolin_core end in SIGNOFF PASS, noolin_diff in SIGNOFF OPEN with nf_low open, and noolin_diff's figures equalled those of the run of f52698b.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, OpenVAF for the model, Python 3.11, KLayout with a Python that holds its module (`PYTHON_EXE`) for the kit's PCells, and `signoff`, the sign-off command. `signoff` judges the benches at every corner and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one block a file: cg_stage, pd_aux, folded_cascode, bias_gen, trim_dac, the core, the macro and the inductor model; for the differential cg_pair, pd_aux_diff, steered_cascode, gain_decoder, its core, its macro and the centre-tapped inductor pair |
| benches | plain ngspice decks for signoff (the wake-up from en among them), the trim search's characterisation and two-tone, the recorded runs, the mixer load and the code and en pins |
| layout | the core's drawing (gdstk with the kit's PCells), its PNG and the project's rule check |
| model | the Verilog-A model of the core (noolin.va) |
| tools | gm/ID tables, the trim search with its IIP3 measurement, fits and model parameters, the mismatch bench, the recorded runs on their shared module (recorded_runs.py) and the datasheet's plots |
| tests | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the three configurations (noolin and noolin_diff, kind models, and noolin_core, kind analog), the copies of the locked limits and the pending list |
| doc | the datasheet and its plots, the model's description, the design review, design notes and recorded runs |
