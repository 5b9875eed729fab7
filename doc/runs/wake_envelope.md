# Gain of a tone through the wake-up from en

Written by tools/wake_envelope.py (`make wake-envelope`). Do not edit by hand.

We ran `make wake-envelope` on the working tree of commit de30c9f, which differed from it in doc/plots/iip3_band.png, doc/runs/iip3_band.md, doc/runs/power_sweep.md, doc/runs/power_sweep_code7.md, starting at 2026-12-25 16:52 UTC, with its runs in build/wake_envelope. Each corner is one run of `signoff sim tools/recorded_runs.toml wake_envelope --corner CORNER`.

Every gain comes from the extracted layout of noolin_core at the default code, with the mixer load in place, and is the voltage gain from the incident wave at the 50-ohm input to out. A -30 dBm tone at 7.25 GHz runs from 5 ns, and en rises at 20 ns with a 100 ps edge. Each gain is read over a 40-period window that starts the given delay after en rises, every 20 ns up to 1 us, from a transient at 8 ps steps with the trapezoidal rule. The settled gain comes from .ac with en high.

A corner is within 1 dB from N ns on where the window at N ns and every later window lie within 1 dB of its settled gain.

| corner | settled gain (dB) | windows against the settled gain |
|---|---|---|
| tt | 17.75 | within 1 dB from 200 ns on |
| ss_cold | 17.76 | within 1 dB from 320 ns on |

## Gain against delay

| delay (ns) | tt gain (dB) | ss_cold gain (dB) |
|---|---|---|
| 0 | -15.41 | -15.59 |
| 20 | -15.41 | -15.60 |
| 40 | -15.41 | -15.60 |
| 60 | -15.41 | -15.60 |
| 80 | -15.41 | -15.60 |
| 100 | -15.41 | -15.60 |
| 120 | -15.49 | -15.60 |
| 140 | 0.98 | -15.59 |
| 160 | 1.70 | -15.59 |
| 180 | 16.60 | -15.59 |
| 200 | 18.66 | -15.63 |
| 220 | 18.57 | -14.70 |
| 240 | 18.31 | 1.53 |
| 260 | 18.11 | 1.91 |
| 280 | 17.99 | 1.93 |
| 300 | 17.92 | 11.74 |
| 320 | 17.88 | 17.87 |
| 340 | 17.86 | 18.57 |
| 360 | 17.85 | 18.69 |
| 380 | 17.85 | 18.61 |
| 400 | 17.84 | 18.56 |
| 420 | 17.84 | 18.43 |
| 440 | 17.84 | 18.29 |
| 460 | 17.84 | 18.17 |
| 480 | 17.84 | 18.07 |
| 500 | 17.84 | 18.00 |
| 520 | 17.84 | 17.95 |
| 540 | 17.84 | 17.91 |
| 560 | 17.84 | 17.89 |
| 580 | 17.84 | 17.88 |
| 600 | 17.84 | 17.87 |
| 620 | 17.84 | 17.86 |
| 640 | 17.84 | 17.85 |
| 660 | 17.84 | 17.85 |
| 680 | 17.84 | 17.85 |
| 700 | 17.84 | 17.85 |
| 720 | 17.84 | 17.85 |
| 740 | 17.84 | 17.85 |
| 760 | 17.84 | 17.85 |
| 780 | 17.84 | 17.85 |
| 800 | 17.84 | 17.85 |
| 820 | 17.84 | 17.85 |
| 840 | 17.84 | 17.85 |
| 860 | 17.84 | 17.85 |
| 880 | 17.84 | 17.85 |
| 900 | 17.84 | 17.85 |
| 920 | 17.84 | 17.85 |
| 940 | 17.84 | 17.85 |
| 960 | 17.84 | 17.85 |
| 980 | 17.84 | 17.85 |
| 1000 | 17.84 | 17.85 |
