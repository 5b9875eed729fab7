# Benches at the crossings of the specification's ranges

Written by tools/crossings.py (`make crossings`). Do not edit by hand.

We ran `make crossings` on commit de30c9f, starting at 2026-12-25 14:38 UTC. Every figure comes from the extracted layout of noolin_core, each bench run once by `signoff sim tools/recorded_runs.toml BENCH --corner CROSSING`.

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
| bias generator and start-up | startup | startup_current | at least 1 mA | 6.048 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1984 us | met |
| RF path | sparam | gain | at least 12 dB | 14.88 dB | met |
| RF path | sparam | s11 | at most -7 dB | -11.1 dB | met |
| RF path | sparam | rollett_k | at least 1 | 19.4 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8042 | met |
| RF path | noise | nf | at most 5 dB | 3.985 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.985 dB | met |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.001937 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.4483 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.05213 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 10.81 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 10.81 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.32 dB | met |

- The trim search picked code 12 and the trim kept code 12, where the model read 10.49 dBm.

## ff_hot_low_vdd

Fast and hot at low supply (ff, 1.08 V, 85 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 12.02 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.07644 us | met |
| RF path | sparam | gain | at least 12 dB | 15.2 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.034 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.27 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.7967 | met |
| RF path | noise | nf | at most 5 dB | 4.227 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.227 dB | missed |
| power-down and wake-up | wake | off_current | at most 10 uA | 5.411 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.2241 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04308 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 10.85 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 10.85 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.204 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 11.05 dBm.

## ss_bcs_rc

Slow transistors, fast passives (ss, 1.2 V, 27 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.148 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1429 us | met |
| RF path | sparam | gain | at least 12 dB | 14.9 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.857 dB | met |
| RF path | sparam | rollett_k | at least 1 | 17.8 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.8012 | met |
| RF path | noise | nf | at most 5 dB | 4.022 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.022 dB | missed |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.03357 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.321 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04595 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 14.93 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 14.93 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.957 dB | met |

- The trim search picked code 5 and the trim kept code 5, where the model read 13.98 dBm.

## ff_wcs_rc

Fast transistors, slow passives (ff, 1.2 V, 27 C, wcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 9.575 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.0884 us | met |
| RF path | sparam | gain | at least 12 dB | 15.84 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.748 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.15 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.7959 | met |
| RF path | noise | nf | at most 5 dB | 3.902 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 3.902 dB | met |
| power-down and wake-up | wake | off_current | at most 10 uA | 0.6515 uA | met |
| power-down and wake-up | wake | wake_time | at most 1 us | 0.2265 us | met |
| power-down and wake-up | wake | wake_gain | at most 1 dB | 0.04461 dB | met |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 16.45 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 16.45 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | 0.089 dB | met |

- The trim search picked code 15 and the trim kept code 15, where the model read 16.54 dBm.
