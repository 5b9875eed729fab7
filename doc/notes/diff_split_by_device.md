# The differential's product split by device

## Method
We ran the two-tone of the differential macro (7.2 and 7.3 GHz, -20 dBm a tone, 1 ps steps) at tt on the schematic, with zero-volt sources in series with the drains of M1a, M1b, M2 (its fixed and switched slices together, to out) and M2's twins (to VSS) of the p half. These were scratch copies of the circuit files outside the repository, with M1b at 0.85 um and L2 at 3.0 nH as committed. From the 10 ns window we took the phasor of each drain current at the tone (7.2 GHz) and at the upper product (7.4 GHz).

- Each product is the 7.4 GHz part of the device's whole drain current. It holds the device's own distortion and its linear response to the product voltages at its terminals, so the parts at a node add up by Kirchhoff's law but are not the devices' own sources alone.
- Angles are in degrees. A product's angle is taken against 2 phi2 - phi1 of the source's tones, and a tone's against the source's lower tone.
- Out is the differential voltage at the mixer pair, x the p half's drain node.

## High gain
| part | tone at code 0 | product at code 0 | tone at code 6 | product at code 6 |
|---|---|---|---|---|
| M1a | 864 uA at 139 | 0.371 uA at 133 | 803 uA at 140 | 0.476 uA at 11 |
| M1b | 1.1 uA at 106 | 0.023 uA at 22 | 58.8 uA at 18 | 0.632 uA at 82 |
| M1a and M1b, into x | | 0.363 uA at 130 | | 0.909 uA at 52 |
| M2 slices, to out | 938 uA at -47 | 0.794 uA at 27 | 842 uA at -49 | 0.283 uA at 190 |
| out, differential | 510 mV at -16 | 0.536 mV at 63 | 458 mV at -19 | 0.176 mV at 225 |

At code 0 the output stage's product (0.79 uA into out) is twice the product at x, as in the single-ended macro. At code 6 M1b's product turns the current at x so that, after L2 and M2, it lies nearly opposite the output stage's own, and the product at out falls by 9.7 dB against a tone 0.9 dB lower, 4.4 dB of IIP3 on this side of the two-tone. The bench's 5.1 dB compares the weaker side at each code, which is 7.1 GHz at code 0 and 7.4 GHz at code 6.

## Low gain
| part | tone at code 0 | product at code 0 | tone at code 3 | product at code 3 |
|---|---|---|---|---|
| M1a | 871 uA at 143 | 1.738 uA at 198 | 820 uA at 144 | 0.633 uA at 248 |
| M1b | 1.0 uA at 112 | 0.014 uA at 28 | 50.1 uA at 24 | 0.867 uA at 62 |
| M1a and M1b, into x | | 1.724 uA at 198 | | 0.246 uA at 47 |
| M2 slices, to out | 233 uA at -44 | 0.549 uA at 14 | 214 uA at -46 | 0.053 uA at 48 |
| twins, to VSS | 662 uA at -27 | 1.693 uA at 35 | 606 uA at -30 | 0.258 uA at 74 |
| out, differential | 127 mV at -13 | 0.300 mV at 43 | 116 mV at -16 | 0.026 mV at 74 |

- In low gain the swing at out is a quarter, so the output stage adds little, and the product comes from the input side. M1b's product (0.87 uA at 62) lies 136 degrees from M1a's (0.63 uA at 248), and the current at x falls to a seventh of its code-0 value.
- The same M1b must cancel a small output-stage product in high gain and a large input-side one in low gain. Each mode reaches its own cancellation at its own gate voltage, which is why the two codes differ and why a wider M1b favours the low mode (note on the differential's M1b).

## Figures of the two-tone bench
The bench itself (benches/diff_two_tone.sp) reads the IIP3 of each case. The README's results table gives its figures from the sign-off run.
