# Bench times of the differential

## Runs
Each bench of the differential ran once with `signoff sim signoff/noolin_diff.toml BENCH --corner tt` on the schematic of the committed design, one ngspice thread a run, on this machine with other work beside it. The times are user CPU seconds of the whole command. The projection to the extraction multiplies each by the single-ended macro's ratio of extraction to schematic for a bench of the same kind, which we measured the same way at tt.

| single-ended bench | schematic | extraction | ratio |
|---|---|---|---|
| S-parameters | 8.4 s | 56.5 s | 6.7 |
| noise | 6.8 s | 34.9 s | 5.1 |
| function (a transient with a tone) | 52.2 s | about 360 s (design review, finding 38) | 6.9 |

## The differential's benches
| bench | what it runs | schematic at tt | ratio used | projected extraction a corner |
|---|---|---|---|---|
| sparam | S-parameters at 16 codes in both modes | 18.4 s | 6.7 | 2.1 min |
| balance | Sdc21 at each mode's code, 30 mismatch samples | 32.4 s | 6.7 | 3.6 min |
| noise | NF at 16 codes in both modes | 12.8 s | 5.1 | 1.1 min |
| power | a transient in each mode | 3.9 s | 6.9 | 0.4 min |
| two_tone | 8 two-tones at 1 ps steps | 222 s | 6.9 | 25.5 min |
| startup | slow and fast supply ramps | 7.8 s | 6.9 | 0.9 min |
| cycle | one cold start, both gain switches, power-down and wake, 19 tone windows | 379 s | 6.9 | 43.6 min |
| all | | 676 s | | 77 min |

The sign-off run of the differential at tt (every bench and both faults) took 732 CPU seconds and 7.0 minutes of wall time.

## What this means for the corners
- At four corners on the extraction the differential would need about 310 CPU minutes, against 200 for the whole CI. The two-tone and the cycle bench make up nine tenths of it.
- The cycle bench's 19 windows of 40 periods at 4 ps steps cost more than the rest together. Fewer wake windows, read from the bias lines as the single-ended wake bench does, and a shorter function window are the first cuts.
- The two-tone bench needs 1 ps steps for its code-0 runs (note on the two-tone time step). Its neighbours need not run at every corner once the differential model picks the code.
- The ratios come from the single-ended core, whose extraction adds fewer nodes than the pair's will. They are estimates until the pair is drawn.
