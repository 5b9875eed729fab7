# Benches at the crossings of the specification's ranges

Written by tools/crossings.py (`make crossings`). Do not edit by hand.

We ran `make crossings` on the working tree of commit 9919f6e, which differed from it in doc/design_review.rst, tools/crossings.py, tools/recorded_runs.toml, starting at 2026-12-24 06:34 UTC. Every figure comes from the extracted layout of noolin_core, each bench run once by `signoff sim tools/recorded_runs.toml BENCH --corner CROSSING`.

The crossings are the corners of the supply, temperature, process and passive ranges that the signed-off corners (tt, ss_hot, ss_cold, ff_cold) leave out. Each block runs its shortest bench, and every row that holds at every corner is listed with its limit. Rows bound to the typical corner alone are left out.

| crossing | case | process | supply (V) | temperature (C) | resistors | capacitors |
|---|---|---|---|---|---|---|
| ss_cold_typ_rc | slow and cold, typical passives | ss | 1.08 | -20 | typ | typ |
| ff_hot_low_vdd | fast and hot at low supply | ff | 1.08 | 85 | bcs | bcs |
| ss_bcs_rc | slow transistors, fast passives | ss | 1.2 | 27 | bcs | bcs |
| ff_wcs_rc | fast transistors, slow passives | ff | 1.2 | 27 | wcs | wcs |

## ss_cold_typ_rc

Slow and cold, typical passives (ss, 1.08 V, -20 C, typ resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 5.54 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1861 us | met |
| RF path | sparam | gain | at least 12 dB | 15.86 dB | met |
| RF path | sparam | s11 | at most -7 dB | -11.22 dB | met |
| RF path | sparam | rollett_k | at least 1 | 19.67 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6835 | met |
| RF path | noise | nf | at most 5 dB | 4.136 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.136 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 10.14 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 10.14 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 1.435 dB | met |

- The trim search picked code 12, where the model read 11.57 dBm.

## ff_hot_low_vdd

Fast and hot at low supply (ff, 1.08 V, 85 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 11 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.07461 us | met |
| RF path | sparam | gain | at least 12 dB | 16.06 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.231 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.66 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6645 | met |
| RF path | noise | nf | at most 5 dB | 4.42 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.42 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 11.26 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 11.26 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 1.102 dB | met |

- The trim search picked code 11, where the model read 12.36 dBm.

## ss_bcs_rc

Slow transistors, fast passives (ss, 1.2 V, 27 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 8.38 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1291 us | met |
| RF path | sparam | gain | at least 12 dB | 15.77 dB | met |
| RF path | sparam | s11 | at most -7 dB | -9.009 dB | met |
| RF path | sparam | rollett_k | at least 1 | 18.15 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6726 | met |
| RF path | noise | nf | at most 5 dB | 4.188 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.188 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 13.47 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 13.47 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 1.213 dB | met |

- The trim search picked code 3, where the model read 14.68 dBm.

## ff_wcs_rc

Fast transistors, slow passives (ff, 1.2 V, 27 C, wcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 8.737 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.08663 us | met |
| RF path | sparam | gain | at least 12 dB | 17.02 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.931 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.38 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.677 | met |
| RF path | noise | nf | at most 5 dB | 4.095 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.095 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 13.88 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 13.88 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 2.426 dB | missed |

- The trim search picked code 9, where the model read 16.31 dBm.
