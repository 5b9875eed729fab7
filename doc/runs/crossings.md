# Benches at the crossings of the specification's ranges

Written by tools/crossings.py (`make crossings`). Do not edit by hand.

We ran `make crossings` on commit caec158, starting at 2026-12-24 23:46 UTC. Every figure comes from the extracted layout of noolin_core, each bench run once by `signoff sim tools/recorded_runs.toml BENCH --corner CROSSING`.

The crossings are the corners of the supply, temperature, process and passive ranges that the signed-off corners (tt, ss_hot, ss_cold, ff_cold) leave out. Each block runs its shortest bench, and every row that holds at every corner is listed with its limit, the specification's and the project's own. Rows bound to fewer corners are left out.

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
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1982 us | met |
| RF path | sparam | gain | at least 12 dB | 14.84 dB | met |
| RF path | sparam | s11 | at most -7 dB | -10.73 dB | met |
| RF path | sparam | rollett_k | at least 1 | 19.48 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8102 | met |
| RF path | noise | nf | at most 5 dB | 3.964 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.964 dB | met |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.001937 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.4478 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.05218 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 11.11 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 11.11 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.354 dB | met |

- The trim search picked code 12 and the trim kept code 12, where the model read 10.76 dBm.

## ff_hot_low_vdd

Fast and hot at low supply (ff, 1.08 V, 85 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 12.04 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.07872 us | met |
| RF path | sparam | gain | at least 12 dB | 15.17 dB | met |
| RF path | sparam | s11 | at most -7 dB | -7.83 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.31 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8023 | met |
| RF path | noise | nf | at most 5 dB | 4.256 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.256 dB | missed |
| power-down and wake-up | wake | off_current | at most 10 uA | 5.411 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.2241 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04317 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 10.92 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 10.92 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.238 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 11.16 dBm.

## ss_bcs_rc

Slow transistors, fast passives (ss, 1.2 V, 27 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.163 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.143 us | met |
| RF path | sparam | gain | at least 12 dB | 14.87 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.629 dB | met |
| RF path | sparam | rollett_k | at least 1 | 17.86 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8067 | met |
| RF path | noise | nf | at most 5 dB | 4.003 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.003 dB | missed |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.03357 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.321 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04599 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 15.29 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 15.29 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.992 dB | met |

- The trim search picked code 5 and the trim kept code 5, where the model read 14.30 dBm.

## ff_wcs_rc

Fast transistors, slow passives (ff, 1.2 V, 27 C, wcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.589 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.09244 us | met |
| RF path | sparam | gain | at least 12 dB | 15.81 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.527 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.19 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.803 | met |
| RF path | noise | nf | at most 5 dB | 3.93 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.93 dB | met |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.6515 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.2266 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04478 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 16.56 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 16.56 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.138 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 16.70 dBm.
