# Gain of a tone through the wake-up from en

Written by tools/wake_envelope.py (`make wake-envelope`). Do not edit by hand.

We ran `make wake-envelope` on commit abc1234, starting at 2026-12-24 22:33 UTC, with its runs in build/wake_envelope. Each corner is one run of `signoff sim tools/recorded_runs.toml wake_envelope --corner CORNER`.

Every gain comes from the extracted layout of noolin_core at the default code, with the mixer load in place, and is the voltage gain from the incident wave at the 50-ohm input to out. A -30 dBm tone at 7.25 GHz runs from 5 ns, and en rises at 20 ns with a 100 ps edge. Each gain is read over a 40-period window that starts the given delay after en rises, every 20 ns up to 1 us, from a transient at 8 ps steps with the trapezoidal rule. The settled gain comes from .ac with en high.

A corner is within 1 dB from N ns on where the window at N ns and every later window lie within 1 dB of its settled gain.

| corner | settled gain (dB) | windows against the settled gain |
|---|---|---|
| tt | 17.72 | within 1 dB from 140 ns on |
| ss_cold | 17.10 | within 1 dB from 540 ns on |

## Gain against delay

| delay (ns) | tt gain (dB) | ss_cold gain (dB) |
|---|---|---|
| 0 | -42.32 | -42.93 |
| 20 | 6.76 | -0.38 |
| 40 | 11.44 | 5.02 |
| 60 | 13.71 | 7.94 |
| 80 | 15.04 | 9.87 |
| 100 | 15.87 | 11.25 |
| 120 | 16.43 | 12.29 |
| 140 | 16.81 | 13.10 |
| 160 | 17.07 | 13.75 |
| 180 | 17.25 | 14.27 |
| 200 | 17.38 | 14.71 |
| 220 | 17.47 | 15.06 |
| 240 | 17.53 | 15.36 |
| 260 | 17.58 | 15.61 |
| 280 | 17.61 | 15.82 |
| 300 | 17.63 | 16.00 |
| 320 | 17.65 | 16.15 |
| 340 | 17.66 | 16.28 |
| 360 | 17.67 | 16.39 |
| 380 | 17.68 | 16.49 |
| 400 | 17.68 | 16.57 |
| 420 | 17.68 | 16.64 |
| 440 | 17.68 | 16.70 |
| 460 | 17.69 | 16.75 |
| 480 | 17.69 | 15.20 |
| 500 | 17.69 | 14.73 |
| 520 | 17.69 | 15.57 |
| 540 | 17.69 | 16.90 |
| 560 | 17.69 | 16.92 |
| 580 | 17.69 | 16.94 |
| 600 | 17.69 | 16.96 |
| 620 | 17.69 | 16.98 |
| 640 | 17.69 | 16.99 |
| 660 | 17.69 | 17.00 |
| 680 | 17.69 | 17.01 |
| 700 | 17.69 | 17.02 |
| 720 | 17.69 | 17.03 |
| 740 | 17.69 | 17.04 |
| 760 | 17.69 | 17.04 |
| 780 | 17.69 | 17.05 |
| 800 | 17.69 | 17.05 |
| 820 | 17.69 | 17.06 |
| 840 | 17.69 | 17.06 |
| 860 | 17.69 | 17.06 |
| 880 | 17.69 | 17.07 |
| 900 | 17.69 | 17.07 |
| 920 | 17.69 | 17.07 |
| 940 | 17.69 | 17.07 |
| 960 | 17.69 | 17.07 |
| 980 | 17.69 | 17.07 |
| 1000 | 17.69 | 17.08 |
