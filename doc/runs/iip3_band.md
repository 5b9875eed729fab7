# IIP3 across the band

Written by tools/iip3_band.py (`make iip3-band`). Do not edit by hand.

We ran `make iip3-band` on commit de30c9f, starting at 2026-12-25 14:38 UTC, with its runs in build/iip3_band. Each figure is one transistor two-tone, one run of the command of its macro below.

| macro | netlist | command | each tone's available power from | output read | trimmed code | netlist digest |
|---|---|---|---|---|---|---|
| noolin | extracted layout of noolin_core | `signoff sim tools/recorded_runs.toml two_tone_band --corner C --at code=N --at frequency=F --at pin=P --at step=S` | a 50-ohm source | v(out) | 10 | 5085bcde969d |
| noolin_diff | schematic of noolin_diff_core | `signoff sim build/iip3_band/noolin_diff.toml two_tone_band --corner C --at code=N --at frequency=F --at pin=P --at step=S --at gain_mode=M` | a 100-ohm differential source through an ideal balun | v(out_p) less v(out_n) | 6 in high gain, 3 in low gain | 391f539c5c9e |

The configuration of noolin_diff is written beside its runs. It includes signoff/noolin_diff.toml and names benches/diff_two_tone_band.sp as its bench, because the sign-off configuration names no band bench.

We checked the netlist of every run against its macro's, the extraction by Magic or the schematic. The digest covers the cells and the deck that a run simulated, less the settings, and every run of a macro must give one digest, or else a file changed under the command and all its runs fail. Two tones 100 MHz apart drive the macro with the mixer load in place, under the trapezoidal rule. The output is read over exactly 10 ns after 2 ns of settling. Each product, 2 f1 - f2 and 2 f2 - f1, is read beside its nearer tone, and IIP3 is the lower of the two sides' figures, as in the trim bench. Code 0 turns M1b off, and the improvement is the trimmed code's IIP3 less that of code 0.

The -20 dBm two-tones run at 2 ps steps on the single-ended extraction, which at tt read -20 dBm tones within 0.25 dB of 0.5 ps (Notes on the tools and the kit, section ngspice), so its band figures carry that much. The differential's run at 1 ps, since 2 ps read its code 0 1.4 dB low in high gain at tt (note on the differential two-tone's time step). The -35 dBm two-tones, whose weaker side's product lies 80 to 104 dB below its tone, are shown against half the step. The datasheet's figures with -35 dBm tones (section Large-signal behaviour) were read at 2 ps, and the figures at the finest step below stand in their place.

![IIP3 against frequency](../plots/iip3_band.png)

## Against the plan

The plan asks for an improvement of 5 dB at 7.25 GHz and aims at 3 dB at 6.0 and at 8.5 GHz and 3 dB with -35 dBm tones, each at tt (architecture, section Differential version with a gain step, and the design review of the plan for the differential version). Each band figure is read on the pair of tones at that end or at the middle of the band. Each small-tone figure is the code's IIP3 at its finest step less that of code 0 at its own, and it is decided only where both have converged.

| macro | improvement over code 0 | plan (dB) | figure (dB) | verdict |
|---|---|---|---|---|
| noolin | 6.0 GHz, -20 dBm tones at 6.0 and 6.1 GHz | 3 | 0.33 | missed |
| noolin | 7.25 GHz, -20 dBm tones at 7.2 and 7.3 GHz | 5 | 5.77 | met |
| noolin | 8.5 GHz, -20 dBm tones at 8.4 and 8.5 GHz | 3 | 3.61 | met |
| noolin | -35 dBm tones at 7.2 and 7.3 GHz, code 10 | 3 | 0.13 | missed |
| noolin | -35 dBm tones at 7.2 and 7.3 GHz, code 7 | 3 | 3.01 | undecided, not converged |
| noolin_diff, high gain | 6.0 GHz, -20 dBm tones at 6.0 and 6.1 GHz | 3 | 3.85 | met |
| noolin_diff, high gain | 7.25 GHz, -20 dBm tones at 7.2 and 7.3 GHz | 5 | 5.21 | met |
| noolin_diff, high gain | 8.5 GHz, -20 dBm tones at 8.4 and 8.5 GHz | 3 | 2.00 | missed |
| noolin_diff, high gain | -35 dBm tones at 7.2 and 7.3 GHz, code 6 | 3 | 0.34 | undecided, not converged |
| noolin_diff, low gain | 6.0 GHz, -20 dBm tones at 6.0 and 6.1 GHz | 3 | 4.98 | met |
| noolin_diff, low gain | 7.25 GHz, -20 dBm tones at 7.2 and 7.3 GHz | 5 | 10.27 | met |
| noolin_diff, low gain | 8.5 GHz, -20 dBm tones at 8.4 and 8.5 GHz | 3 | 1.13 | missed |
| noolin_diff, low gain | -35 dBm tones at 7.2 and 7.3 GHz, code 3 | 3 | 4.95 | met |

## noolin across the band with -20 dBm tones

| corner | tones (GHz) | code 10 IIP3 (dBm) | weaker side | code 0 IIP3 (dBm) | weaker side | improvement (dB) |
|---|---|---|---|---|---|---|
| tt | 6.0 and 6.1 | 10.92 | lower | 10.59 | lower | 0.33 |
| tt | 7.2 and 7.3 | 16.64 | lower | 10.87 | upper | 5.77 |
| tt | 8.4 and 8.5 | 9.04 | upper | 5.42 | upper | 3.61 |
| ss_hot | 6.0 and 6.1 | 9.59 | lower | 9.09 | lower | 0.50 |
| ss_hot | 7.2 and 7.3 | 9.88 | upper | 6.65 | upper | 3.23 |
| ss_hot | 8.4 and 8.5 | 5.51 | upper | 2.91 | upper | 2.60 |
| ss_cold | 6.0 and 6.1 | 8.40 | lower | 7.38 | lower | 1.03 |
| ss_cold | 7.2 and 7.3 | 10.11 | lower | 8.37 | lower | 1.73 |
| ss_cold | 8.4 and 8.5 | 6.29 | upper | 5.33 | upper | 0.96 |
| ff_cold | 6.0 and 6.1 | 11.75 | lower | 11.75 | lower | -0.01 |
| ff_cold | 7.2 and 7.3 | 14.62 | lower | 14.36 | lower | 0.27 |
| ff_cold | 8.4 and 8.5 | 12.40 | upper | 8.36 | upper | 4.04 |

The improvement at each place of the plan, at tt and at the corner where it is lowest:

| plan at | tones (GHz) | plan (dB) | improvement at tt (dB) | at tt | lowest over the corners (dB) |
|---|---|---|---|---|---|
| 6.0 GHz | 6.0 and 6.1 | 3 | 0.33 | missed | -0.01 (ff_cold) |
| 7.25 GHz | 7.2 and 7.3 | 5 | 5.77 | met | 0.27 (ff_cold) |
| 8.5 GHz | 8.4 and 8.5 | 3 | 3.61 | met | 0.96 (ss_cold) |

## noolin with -35 dBm tones against the time step

Each code runs at 2 ps, 1 ps and 0.5 ps steps and then at half the finest step until a step and its half differ by less than 0.1 dB, down to 0.25 ps. The first steps are run even where two of them agree, because two steps can agree by chance. The tones lie at 7.2 and 7.3 GHz at tt.

| code | 2 ps (dBm) | 1 ps (dBm) | 0.5 ps (dBm) | 0.25 ps (dBm) | finest step | IIP3 there (dBm) | less the IIP3 at twice the step (dB) | converged |
|---|---|---|---|---|---|---|---|---|
| code 10 | 13.80 | 13.50 | 13.09 | 13.04 | 0.25 ps | 13.04 | -0.05 | yes |
| code 0 | 12.43 | 12.65 | 12.92 | 12.91 | 0.25 ps | 12.91 | -0.01 | yes |
| code 7 | 16.38 | 16.87 | 16.11 | 15.91 | 0.25 ps | 15.91 | -0.19 | no |

- Code 7 has not converged. At 0.25 ps it reads 15.91 dBm, 0.19 dB below its figure at 0.5 ps, against less than 0.1 dB that we ask.

The improvement with -35 dBm tones is each code's figure at its finest step less that of code 0 at its own.

| code | improvement over code 0 (dB) | steps | plan (dB) | verdict |
|---|---|---|---|---|
| code 10 | 0.13 | 0.25 ps against 0.25 ps | 3 | missed |
| code 7 | 3.01 | 0.25 ps against 0.25 ps | 3 | undecided, not converged |

## noolin_diff, high gain across the band with -20 dBm tones

| corner | tones (GHz) | code 6 IIP3 (dBm) | weaker side | code 0 IIP3 (dBm) | weaker side | improvement (dB) |
|---|---|---|---|---|---|---|
| tt | 6.0 and 6.1 | 9.90 | lower | 6.05 | lower | 3.85 |
| tt | 7.2 and 7.3 | 14.18 | upper | 8.98 | lower | 5.21 |
| tt | 8.4 and 8.5 | 9.36 | upper | 7.35 | upper | 2.00 |

## noolin_diff, high gain with -35 dBm tones against the time step

Each code runs at 2 ps, 1 ps and 0.5 ps steps and then at half the finest step until a step and its half differ by less than 0.1 dB, down to 0.25 ps. The first steps are run even where two of them agree, because two steps can agree by chance. The tones lie at 7.2 and 7.3 GHz at tt.

| code | 2 ps (dBm) | 1 ps (dBm) | 0.5 ps (dBm) | 0.25 ps (dBm) | finest step | IIP3 there (dBm) | less the IIP3 at twice the step (dB) | converged |
|---|---|---|---|---|---|---|---|---|
| code 6 | 8.66 | 8.65 | 8.49 | 8.19 | 0.25 ps | 8.19 | -0.31 | no |
| code 0 | 7.83 | 7.81 | 7.84 | not run | 0.5 ps | 7.84 | +0.03 | yes |

- Code 6 has not converged. At 0.25 ps it reads 8.19 dBm, 0.31 dB below its figure at 0.5 ps, against less than 0.1 dB that we ask.

The improvement with -35 dBm tones is each code's figure at its finest step less that of code 0 at its own.

| code | improvement over code 0 (dB) | steps | plan (dB) | verdict |
|---|---|---|---|---|
| code 6 | 0.34 | 0.25 ps against 0.5 ps | 3 | undecided, not converged |

## noolin_diff, low gain across the band with -20 dBm tones

| corner | tones (GHz) | code 3 IIP3 (dBm) | weaker side | code 0 IIP3 (dBm) | weaker side | improvement (dB) |
|---|---|---|---|---|---|---|
| tt | 6.0 and 6.1 | 10.84 | lower | 5.86 | upper | 4.98 |
| tt | 7.2 and 7.3 | 16.56 | upper | 6.28 | lower | 10.27 |
| tt | 8.4 and 8.5 | 10.75 | upper | 9.62 | lower | 1.13 |

## noolin_diff, low gain with -35 dBm tones against the time step

Each code runs at 2 ps, 1 ps and 0.5 ps steps and then at half the finest step until a step and its half differ by less than 0.1 dB, down to 0.25 ps. The first steps are run even where two of them agree, because two steps can agree by chance. The tones lie at 7.2 and 7.3 GHz at tt.

| code | 2 ps (dBm) | 1 ps (dBm) | 0.5 ps (dBm) | 0.25 ps (dBm) | finest step | IIP3 there (dBm) | less the IIP3 at twice the step (dB) | converged |
|---|---|---|---|---|---|---|---|---|
| code 3 | 10.96 | 10.75 | 10.08 | 10.02 | 0.25 ps | 10.02 | -0.06 | yes |
| code 0 | 5.12 | 5.08 | 5.07 | not run | 0.5 ps | 5.07 | -0.01 | yes |

The improvement with -35 dBm tones is each code's figure at its finest step less that of code 0 at its own.

| code | improvement over code 0 (dB) | steps | plan (dB) | verdict |
|---|---|---|---|---|
| code 3 | 4.95 | 0.25 ps against 0.5 ps | 3 | met |

## Run time

ngspice's total analysis time of each run, in CPU seconds of one thread, by netlist and time step. The table of runs below gives each run's own.

| netlist | step | tones (dBm) | runs | mean (s) | longest (s) | total (s) |
|---|---|---|---|---|---|---|
| noolin_core, extracted layout | 2 ps | -20 | 24 | 128 | 169 | 3071 |
| noolin_core, extracted layout | 2 ps | -35 | 3 | 100 | 108 | 299 |
| noolin_core, extracted layout | 1 ps | -35 | 3 | 200 | 248 | 600 |
| noolin_core, extracted layout | 0.5 ps | -35 | 3 | 345 | 415 | 1036 |
| noolin_core, extracted layout | 0.25 ps | -35 | 3 | 643 | 697 | 1929 |
| noolin_diff_core, schematic | 2 ps | -35 | 4 | 14 | 15 | 56 |
| noolin_diff_core, schematic | 1 ps | -20 | 12 | 34 | 45 | 405 |
| noolin_diff_core, schematic | 1 ps | -35 | 4 | 30 | 33 | 119 |
| noolin_diff_core, schematic | 0.5 ps | -35 | 4 | 47 | 49 | 188 |
| noolin_diff_core, schematic | 0.25 ps | -35 | 2 | 86 | 89 | 171 |

## Runs

| macro | corner | code | tones (GHz) | tones (dBm) | step | IIP3 (dBm) | CPU (s) |
|---|---|---|---|---|---|---|---|
| noolin | tt | 10 | 6.0 and 6.1 | -20 | 2 ps | 10.92 | 104.7 |
| noolin | tt | 0 | 6.0 and 6.1 | -20 | 2 ps | 10.59 | 123.7 |
| noolin | tt | 10 | 7.2 and 7.3 | -20 | 2 ps | 16.64 | 108.7 |
| noolin | tt | 0 | 7.2 and 7.3 | -20 | 2 ps | 10.87 | 119.3 |
| noolin | tt | 10 | 8.4 and 8.5 | -20 | 2 ps | 9.04 | 110.8 |
| noolin | tt | 0 | 8.4 and 8.5 | -20 | 2 ps | 5.42 | 168.9 |
| noolin | ss_hot | 10 | 6.0 and 6.1 | -20 | 2 ps | 9.59 | 154.2 |
| noolin | ss_hot | 0 | 6.0 and 6.1 | -20 | 2 ps | 9.09 | 164.7 |
| noolin | ss_hot | 10 | 7.2 and 7.3 | -20 | 2 ps | 9.88 | 135.9 |
| noolin | ss_hot | 0 | 7.2 and 7.3 | -20 | 2 ps | 6.65 | 154.6 |
| noolin | ss_hot | 10 | 8.4 and 8.5 | -20 | 2 ps | 5.51 | 142.3 |
| noolin | ss_hot | 0 | 8.4 and 8.5 | -20 | 2 ps | 2.91 | 129.7 |
| noolin | ss_cold | 10 | 6.0 and 6.1 | -20 | 2 ps | 8.40 | 116.7 |
| noolin | ss_cold | 0 | 6.0 and 6.1 | -20 | 2 ps | 7.38 | 114.5 |
| noolin | ss_cold | 10 | 7.2 and 7.3 | -20 | 2 ps | 10.11 | 106.0 |
| noolin | ss_cold | 0 | 7.2 and 7.3 | -20 | 2 ps | 8.37 | 147.5 |
| noolin | ss_cold | 10 | 8.4 and 8.5 | -20 | 2 ps | 6.29 | 104.6 |
| noolin | ss_cold | 0 | 8.4 and 8.5 | -20 | 2 ps | 5.33 | 159.0 |
| noolin | ff_cold | 10 | 6.0 and 6.1 | -20 | 2 ps | 11.75 | 107.8 |
| noolin | ff_cold | 0 | 6.0 and 6.1 | -20 | 2 ps | 11.75 | 114.5 |
| noolin | ff_cold | 10 | 7.2 and 7.3 | -20 | 2 ps | 14.62 | 113.1 |
| noolin | ff_cold | 0 | 7.2 and 7.3 | -20 | 2 ps | 14.36 | 114.3 |
| noolin | ff_cold | 10 | 8.4 and 8.5 | -20 | 2 ps | 12.40 | 115.7 |
| noolin | ff_cold | 0 | 8.4 and 8.5 | -20 | 2 ps | 8.36 | 139.7 |
| noolin | tt | 10 | 7.2 and 7.3 | -35 | 2 ps | 13.80 | 107.6 |
| noolin | tt | 10 | 7.2 and 7.3 | -35 | 1 ps | 13.50 | 169.4 |
| noolin | tt | 10 | 7.2 and 7.3 | -35 | 0.5 ps | 13.09 | 414.6 |
| noolin | tt | 10 | 7.2 and 7.3 | -35 | 0.25 ps | 13.04 | 608.3 |
| noolin | tt | 0 | 7.2 and 7.3 | -35 | 2 ps | 12.43 | 101.4 |
| noolin | tt | 0 | 7.2 and 7.3 | -35 | 1 ps | 12.65 | 248.3 |
| noolin | tt | 0 | 7.2 and 7.3 | -35 | 0.5 ps | 12.92 | 292.4 |
| noolin | tt | 0 | 7.2 and 7.3 | -35 | 0.25 ps | 12.91 | 623.6 |
| noolin | tt | 7 | 7.2 and 7.3 | -35 | 2 ps | 16.38 | 90.2 |
| noolin | tt | 7 | 7.2 and 7.3 | -35 | 1 ps | 16.87 | 182.2 |
| noolin | tt | 7 | 7.2 and 7.3 | -35 | 0.5 ps | 16.11 | 329.0 |
| noolin | tt | 7 | 7.2 and 7.3 | -35 | 0.25 ps | 15.91 | 697.1 |
| noolin_diff, high gain | tt | 6 | 6.0 and 6.1 | -20 | 1 ps | 9.90 | 30.0 |
| noolin_diff, high gain | tt | 0 | 6.0 and 6.1 | -20 | 1 ps | 6.05 | 28.1 |
| noolin_diff, high gain | tt | 6 | 7.2 and 7.3 | -20 | 1 ps | 14.18 | 28.5 |
| noolin_diff, high gain | tt | 0 | 7.2 and 7.3 | -20 | 1 ps | 8.98 | 28.0 |
| noolin_diff, high gain | tt | 6 | 8.4 and 8.5 | -20 | 1 ps | 9.36 | 28.3 |
| noolin_diff, high gain | tt | 0 | 8.4 and 8.5 | -20 | 1 ps | 7.35 | 30.9 |
| noolin_diff, high gain | tt | 6 | 7.2 and 7.3 | -35 | 2 ps | 8.66 | 15.1 |
| noolin_diff, high gain | tt | 6 | 7.2 and 7.3 | -35 | 1 ps | 8.65 | 29.0 |
| noolin_diff, high gain | tt | 6 | 7.2 and 7.3 | -35 | 0.5 ps | 8.49 | 46.1 |
| noolin_diff, high gain | tt | 6 | 7.2 and 7.3 | -35 | 0.25 ps | 8.19 | 82.7 |
| noolin_diff, high gain | tt | 0 | 7.2 and 7.3 | -35 | 2 ps | 7.83 | 12.9 |
| noolin_diff, high gain | tt | 0 | 7.2 and 7.3 | -35 | 1 ps | 7.81 | 30.7 |
| noolin_diff, high gain | tt | 0 | 7.2 and 7.3 | -35 | 0.5 ps | 7.84 | 48.7 |
| noolin_diff, low gain | tt | 3 | 6.0 and 6.1 | -20 | 1 ps | 10.84 | 33.0 |
| noolin_diff, low gain | tt | 0 | 6.0 and 6.1 | -20 | 1 ps | 5.86 | 38.1 |
| noolin_diff, low gain | tt | 3 | 7.2 and 7.3 | -20 | 1 ps | 16.56 | 44.9 |
| noolin_diff, low gain | tt | 0 | 7.2 and 7.3 | -20 | 1 ps | 6.28 | 40.1 |
| noolin_diff, low gain | tt | 3 | 8.4 and 8.5 | -20 | 1 ps | 10.75 | 44.1 |
| noolin_diff, low gain | tt | 0 | 8.4 and 8.5 | -20 | 1 ps | 9.62 | 31.5 |
| noolin_diff, low gain | tt | 3 | 7.2 and 7.3 | -35 | 2 ps | 10.96 | 13.2 |
| noolin_diff, low gain | tt | 3 | 7.2 and 7.3 | -35 | 1 ps | 10.75 | 26.2 |
| noolin_diff, low gain | tt | 3 | 7.2 and 7.3 | -35 | 0.5 ps | 10.08 | 45.7 |
| noolin_diff, low gain | tt | 3 | 7.2 and 7.3 | -35 | 0.25 ps | 10.02 | 88.8 |
| noolin_diff, low gain | tt | 0 | 7.2 and 7.3 | -35 | 2 ps | 5.12 | 14.6 |
| noolin_diff, low gain | tt | 0 | 7.2 and 7.3 | -35 | 1 ps | 5.08 | 32.9 |
| noolin_diff, low gain | tt | 0 | 7.2 and 7.3 | -35 | 0.5 ps | 5.07 | 48.0 |
