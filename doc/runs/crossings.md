# Benches at the crossings of the specification's ranges

Written by tools/crossings.py (`make crossings`). Do not edit by hand.

We ran `make crossings` on commit 2282f03, starting at 2026-12-24 17:02 UTC. Every figure comes from the extracted layout of noolin_core, each bench run once by `signoff sim tools/recorded_runs.toml BENCH --corner CROSSING`.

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
| bias generator and start-up | startup | startup_current | at least 1 mA | 6.056 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1862 us | met |
| RF path | sparam | gain | at least 12 dB | 14.84 dB | met |
| RF path | sparam | s11 | at most -7 dB | -10.74 dB | met |
| RF path | sparam | rollett_k | at least 1 | 19.47 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8102 | met |
| RF path | noise | nf | at most 5 dB | 3.965 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.965 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 11.11 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 11.11 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.353 dB | met |

- The trim search picked code 12 and the trim kept code 12, where the model read 10.76 dBm.

## ff_hot_low_vdd

Fast and hot at low supply (ff, 1.08 V, 85 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 12.05 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.07741 us | met |
| RF path | sparam | gain | at least 12 dB | 15.17 dB | met |
| RF path | sparam | s11 | at most -7 dB | -7.831 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.3 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8023 | met |
| RF path | noise | nf | at most 5 dB | 4.256 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.256 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 10.93 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 10.93 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.237 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 11.16 dBm.

## ss_bcs_rc

Slow transistors, fast passives (ss, 1.2 V, 27 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.163 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.134 us | met |
| RF path | sparam | gain | at least 12 dB | 14.87 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.63 dB | met |
| RF path | sparam | rollett_k | at least 1 | 17.85 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8067 | met |
| RF path | noise | nf | at most 5 dB | 4.004 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.004 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 15.29 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 15.29 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.992 dB | met |

- The trim search picked code 5 and the trim kept code 5, where the model read 14.30 dBm.

## ff_wcs_rc

Fast transistors, slow passives (ff, 1.2 V, 27 C, wcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.589 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.09013 us | met |
| RF path | sparam | gain | at least 12 dB | 15.81 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.528 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.19 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.803 | met |
| RF path | noise | nf | at most 5 dB | 3.931 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.931 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 16.57 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 16.57 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.125 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 16.69 dBm.
