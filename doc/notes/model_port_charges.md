# Charges of the core missing from the model

## What failed
With L2 at 1.15 nH the model read 2.03 dB above the transistors at tt at its picked code 7 (16.20 against 14.17 dBm), over the 1.5 dB of row model_agreement and the 1.0 dB that we aim at. At ss_cold it read 1.42 dB high at code 14 (11.20 against 9.78 dBm). Both figures come from `signoff sim tools/recorded_runs.toml curve` at commit e0a724f with L2 set to 1.15 nH, on the extracted core.

## Cause
We ran the transistor two-tone at tt, code 7, once more with the current at every pin of the core written out, and the model's two-tone beside it. At each frequency of interest we took the difference of the pin currents and removed what the core's measured admittance draws from the difference of the pin voltages. What remains is the current that the model's sources lack.

| port | current missing at 14.5 GHz (uA) |
|---|---|
| s | 3.2 |
| x | 20.3 |
| y | 3.3 |
| out | 6.1 |

The missing current at x is far the largest, and its phase is that of a charge falling with the voltages at s and x. The model held every capacitance of the core at its operating point only. The AC network at levels of each port shows how far they move.

- The capacitance from s to x (M1a's drain charge in its source voltage) falls by about 340 fF/V over the level of s.
- The capacitance at s falls by about 280 fF/V over the level of s, which is M1a's gate-source charge found earlier.
- The capacitance at x falls by about 23 fF/V over its own level (junctions at x) and by about 40 fF/V over the level of s.
- The capacitance from y to out rises by about 26 fF/V over the level of y.

The charges act together. Leaving out any one group of them (one port's voltage, or one product) moves the model at code 7 by under 0.5 dB, while the charges at one port alone put it anywhere from 12.6 to 16.3 dBm. Together they move it from 16.20 to 13.94 dBm. This is why M1a's gate-source charge on its own gave no better agreement. M2's transadmittance from y to out is real to within 7 fF at both 7.25 and 14.4 GHz (a delay of 0.24 ps), so its channel adds no delay that the model would need an internal node for.

## Fix
The characterisation deck now measures the network at levels of s (15 levels of Ls's return), of x and y together (13 levels of Ld's return) and of out (11 levels of Lo's return, 17 before). tools/trim.py fits each capacitance from port j to port k over j's level to third order inside j's window and integrates it into the charge h_kj. The slope of the capacitance from x over the level of s, and from y over the level of out, gives the product terms of M1a and M2. The model carries these charges at s, x, y and out.

| case | code picked | transistors (dBm) | model (dBm) | error (dB) | largest error over the codes (dB) |
|---|---|---|---|---|---|
| L2 1.15 nH, tt, before | 7 | 14.17 | 16.20 | 2.03 | 2.03 |
| L2 1.15 nH, tt, charges | 8 | 15.45 | 15.10 | 0.35 | 0.64 (code 9) |
| L2 1.15 nH, ss_cold, before | 14 | 9.78 | 11.20 | 1.42 | 1.42 |
| L2 1.15 nH, ss_cold, charges | 14 | 9.78 | 9.68 | 0.10 | 0.32 (code 0) |

The transistor figures are those of the curve runs above. The model figures with the charges come from the new characterisation deck on the same extraction, then the model's two-tone at each code. At tt the deck first ran with 17 levels in every sweep, and the figures in the table use the levels that the committed deck keeps. With the 17 levels of every sweep the model read 15.06 dBm at code 8. With only 11 levels of s it read 14.75 dBm, so the sweep of s keeps 13 levels inside its window.

## Cost
The three sweeps hold 39 levels where the out sweep held 17, and each level takes six operating points on the extraction. The trim bench's figures at tt are in the description of the Verilog-A model, section "Agreement".
