# Capacitance of the common-gate device

## What failed
The first cut of M1a (W = 400 um in 100 fingers of 4 um, L = 0.13 um, 2 mA) was sized from the gm/ID tables, which give Cgs near 90 fF and fT near 54 GHz. An AC admittance run of the device alone (gate and drain at AC ground, 7.25 GHz) read 300 fF at the source and 209 fF at the drain. The tables' fT comes from the model's intrinsic cgg, which leaves out the overlap and junction terms (about 0.36 fF/um of overlap on each side and 0.3 fF/um of junction).

With 209 fF at x the pi-network could not hold a high impedance across the band, and the contract sizing (400 um at 2.03 mA, M2 at 51 uA/um) read 5.3 dB NF at ss_hot with stand-in biases, against the specification's 5.0 dB.

## Fix
We swept W at fixed current and read the node admittances rather than the tables:

| W (um) | current (mA) | gm (mS) | gm/ID | C at s (fF) | C at drain (fF) |
|---|---|---|---|---|---|
| 400 | 2.0 | 33.0 | 16.5 | 300 | 209 |
| 300 | 2.0 | 29.6 | 14.8 | 231 | 158 |
| 240 | 2.0 | 27.2 | 13.6 | 190 | 127 |
| 260 | 2.75 | 34.3 | 12.5 | 209 | 138 |

M1a is now 300 um in 75 fingers at 3 mA (10 uA/um, gm/ID near 13). g3 stays positive up to gm/ID 7.6, so the device keeps well clear of its own g3 zero. The extra current over the plan's 2 mA buys the noise margin at the top trim codes (see the note on M1b's noise at high codes).
