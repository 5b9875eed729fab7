# Gain of a tone through the wake-up from en

Written by tools/wake_envelope.py (`make wake-envelope`). Do not edit by hand.

We ran `make wake-envelope` on commit 5e3740e, starting at 2026-12-24 22:45 UTC, with its runs in build/wake_envelope. Each corner is one run of `signoff sim tools/recorded_runs.toml wake_envelope --corner CORNER`.

Every gain comes from the extracted layout of noolin_core at the default code, with the mixer load in place, and is the voltage gain from the incident wave at the 50-ohm input to out. A -30 dBm tone at 7.25 GHz runs from 5 ns, and en rises at 20 ns with a 100 ps edge. Each gain is read over a 40-period window that starts the given delay after en rises, every 20 ns up to 1 us, from a transient at 8 ps steps with the trapezoidal rule. The settled gain comes from .ac with en high.

A corner is within 1 dB from N ns on where the window at N ns and every later window lie within 1 dB of its settled gain.

| corner | settled gain (dB) | windows against the settled gain |
|---|---|---|
| tt | 17.72 | within 1 dB from 200 ns on |
| ss_cold | 17.73 | within 1 dB from 320 ns on |

## Gain against delay

| delay (ns) | tt gain (dB) | ss_cold gain (dB) |
|---|---|---|
| 0 | -15.41 | -15.60 |
| 20 | -15.41 | -15.60 |
| 40 | -15.41 | -15.60 |
| 60 | -15.41 | -15.60 |
| 80 | -15.41 | -15.60 |
| 100 | -15.41 | -15.60 |
| 120 | -15.50 | -15.60 |
| 140 | 1.02 | -15.60 |
| 160 | 1.73 | -15.59 |
| 180 | 16.57 | -15.60 |
| 200 | 18.63 | -15.63 |
| 220 | 18.55 | -14.70 |
| 240 | 18.29 | 1.56 |
| 260 | 18.09 | 1.95 |
| 280 | 17.97 | 1.97 |
| 300 | 17.90 | 11.73 |
| 320 | 17.86 | 17.85 |
| 340 | 17.84 | 18.54 |
| 360 | 17.83 | 18.66 |
| 380 | 17.82 | 18.59 |
| 400 | 17.82 | 18.52 |
| 420 | 17.82 | 18.40 |
| 440 | 17.82 | 18.27 |
| 460 | 17.82 | 18.14 |
| 480 | 17.82 | 18.05 |
| 500 | 17.82 | 17.97 |
| 520 | 17.82 | 17.92 |
| 540 | 17.82 | 17.89 |
| 560 | 17.82 | 17.87 |
| 580 | 17.82 | 17.85 |
| 600 | 17.82 | 17.84 |
| 620 | 17.82 | 17.83 |
| 640 | 17.82 | 17.83 |
| 660 | 17.82 | 17.83 |
| 680 | 17.82 | 17.83 |
| 700 | 17.82 | 17.82 |
| 720 | 17.82 | 17.82 |
| 740 | 17.82 | 17.82 |
| 760 | 17.82 | 17.82 |
| 780 | 17.82 | 17.82 |
| 800 | 17.82 | 17.82 |
| 820 | 17.82 | 17.82 |
| 840 | 17.82 | 17.82 |
| 860 | 17.82 | 17.82 |
| 880 | 17.82 | 17.82 |
| 900 | 17.82 | 17.82 |
| 920 | 17.82 | 17.82 |
| 940 | 17.82 | 17.82 |
| 960 | 17.82 | 17.82 |
| 980 | 17.82 | 17.82 |
| 1000 | 17.82 | 17.82 |
