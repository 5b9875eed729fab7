# Benches at the crossings of the specification's ranges

Written by tools/crossings.py (`make crossings`). Do not edit by hand.

We ran `make crossings` on commit 2783acf, starting at 2026-12-24 03:52 UTC. Every figure comes from the extracted layout of noolin_core, each bench run once by `signoff sim tools/recorded_runs.toml BENCH --corner CROSSING`.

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
| bias generator and start-up | startup | startup_current | at least 1 mA | 5.534 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1812 us | met |
| RF path | sparam | gain | at least 12 dB | 15.64 dB | met |
| RF path | sparam | s11 | at most -7 dB | -11.24 dB | met |
| RF path | sparam | rollett_k | at least 1 | 20.24 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6835 | met |
| RF path | noise | nf | at most 5 dB | 4.092 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.092 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 9.872 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 9.872 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | none | not measured |

- Row model_agreement was not measured: 1 of 1 runs gave no value: at ss_cold_typ_rc, no line 'model_error_db = number' was printed (only: code, iip3_dbm, iip3_predicted_dbm); see build/crossings/ss_cold_typ_rc/trim/spec/trim/ss_cold_typ_rc/command.log
- The trim search picked code 11, where the composition predicted 11.08 dBm.

## ff_hot_low_vdd

Fast and hot at low supply (ff, 1.08 V, 85 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 10.98 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.0728 us | met |
| RF path | sparam | gain | at least 12 dB | 15.89 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.209 dB | met |
| RF path | sparam | rollett_k | at least 1 | 15.06 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6645 | met |
| RF path | noise | nf | at most 5 dB | 4.476 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.476 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 11.51 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 11.51 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | none | not measured |

- Row model_agreement was not measured: 1 of 1 runs gave no value: at ff_hot_low_vdd, no line 'model_error_db = number' was printed (only: code, iip3_dbm, iip3_predicted_dbm); see build/crossings/ff_hot_low_vdd/trim/spec/trim/ff_hot_low_vdd/command.log
- The trim search picked code 10, where the composition predicted 12.25 dBm.

## ss_bcs_rc

Slow transistors, fast passives (ss, 1.2 V, 27 C, bcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 8.368 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.1295 us | met |
| RF path | sparam | gain | at least 12 dB | 15.58 dB | met |
| RF path | sparam | s11 | at most -7 dB | -9 dB | met |
| RF path | sparam | rollett_k | at least 1 | 18.63 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.6726 | met |
| RF path | noise | nf | at most 5 dB | 4.189 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.189 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 13.35 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 13.35 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | none | not measured |

- Row model_agreement was not measured: 1 of 1 runs gave no value: at ss_bcs_rc, no line 'model_error_db = number' was printed (only: code, iip3_dbm, iip3_predicted_dbm); see build/crossings/ss_bcs_rc/trim/spec/trim/ss_bcs_rc/command.log
- The trim search picked code 3, where the composition predicted 14.41 dBm.

## ff_wcs_rc

Fast transistors, slow passives (ff, 1.2 V, 27 C, wcs resistors and capacitors).

| block | bench | row | limit | figure | status |
|---|---|---|---|---|---|
| bias generator and start-up | startup | startup_current | at least 1 mA | 8.719 mA | met |
| bias generator and start-up | startup | startup_time | at most 10 us | 0.08705 us | met |
| RF path | sparam | gain | at least 12 dB | 16.84 dB | met |
| RF path | sparam | s11 | at most -7 dB | -8.943 dB | met |
| RF path | sparam | rollett_k | at least 1 | 14.75 | met |
| RF path | sparam | rollett_delta | at most 1 | 0.677 | met |
| RF path | noise | nf | at most 5 dB | 4.148 dB | met |
| RF path | noise | nf_stretch | at most 4 dB (stretch) | 4.148 dB | missed |
| DAC and post-distortion | trim | iip3 | at least -4 dBm | 13.99 dBm | met |
| DAC and post-distortion | trim | iip3_stretch | at least 2 dBm (stretch) | 13.99 dBm | met |
| DAC and post-distortion | trim | model_agreement | at most 1.5 dB | none | not measured |

- Row model_agreement was not measured: 1 of 1 runs gave no value: at ff_wcs_rc, no line 'model_error_db = number' was printed (only: code, iip3_dbm, iip3_predicted_dbm); see build/crossings/ff_wcs_rc/trim/spec/trim/ff_wcs_rc/command.log
- The trim search picked code 8, where the composition predicted 15.98 dBm.
