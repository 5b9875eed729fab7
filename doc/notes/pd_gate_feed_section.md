# Phase section in M1b's gate feed

M1b takes its gate from x through Cc (0.5 pF) and its DC from vpd through Rg (19.4 kOhm), so the gate follows x at 0.973 of its swing and within 0.1 degree at 7.2 and 7.3 GHz. We tried an RC section in that feed to turn M1b's third-order product against the total of M1a and M2, which row pd_improvement (4.63 dB at tt against the specification's 5 dB) needs. No section was kept, and the circuit and drawing are unchanged.

## How the candidates were run
Every figure below comes from the extracted core of commit e0a724f at tt, with the trim bench's circuit and two-tone (-20 dBm tones, trapezoidal rule), one code a run. The section was added by hand to a copy of the extraction, with ideal resistors and capacitors except where the kit's device is named. The baseline run of the trim bench (`signoff sim signoff/noolin.toml trim --corner tt`) read 14.85 dBm at code 7, 10.22 dBm at code 0, pd_gain_db 4.63, and the noise bench at ss_hot read 4.89 dB at code 15.

We take each product at out over the tones at out (the lower product over the square of the 7.2 GHz tone times the conjugate of the 7.3 GHz tone, and the upper one likewise). M1b's share is that figure less the same at code 0. The angles are in degrees.

## The two sides want opposite turns
At code 0 the two sides are not alike:

| side | total at code 0 | M1b's share at code 7 | M1b's share at code 9 | turn that M1b needs |
|---|---|---|---|---|
| lower (7.1 GHz) | 11.34e-3 at 158.3 | 7.46e-3 at -0.2 | 10.45e-3 at 10.5 | -21.5 at code 7 |
| upper (7.4 GHz) | 12.32e-3 at -170.3 | 7.15e-3 at -3.5 | 10.23e-3 at 6.7 | +13.2 at code 7 |

- The total at code 0 differs by 31 degrees between the sides, while M1b's share differs by only 3 to 4 degrees. A section turns both sides of M1b's share by about the same angle, so it cannot bring both opposite the total.
- Scaling code 7's share and turning it by one angle, the best IIP3 over code 0 is 5.3 dB, at a turn of -3 degrees and 1.5 times code 7's share. With no turn the same estimate gives 4.72 dB, which the transistors' 4.63 dB at code 7 matches. The section alone therefore cannot reach 6 dB.
- M1b's share also turns with the code (-0.2, 10.5 and 16.3 degrees on the lower side at codes 7, 9 and 11), so a larger share from a higher code comes with a turn the wrong way.

## Candidates

| candidate | gate over x at 7.2 GHz | code | IIP3 (dBm), lower / upper | M1b's share, lower and upper | best over code 0, estimated | NF at ss_hot | kept |
|---|---|---|---|---|---|---|---|
| none (today) | 0.973 at 0.1 | 7 | 15.19 / 14.85 | 7.46e-3 at -0.2, 7.15e-3 at -3.5 | 4.72 dB | 4.89 dB | |
| lag: 2.5 kOhm in series with the gate, gate capacitance alone | 0.900 at -16.3 | 7 | 13.91 / 14.26 | 5.83e-3 at 8.6, 5.90e-3 at 7.4 | 3.33 dB | 5.42 dB (rppd 0.5 by 4.7 um) | no |
| lead: Cc of 0.1 pF, 1.8 kOhm to a node at vpd held by 2 pF | 0.875 at 6.3 | 11 | 12.24 / 15.23 | 9.19e-3 at 43.5, 8.54e-3 at 33.2 | 0.78 dB | not run | no |
| lead: Cc of 0.1 pF, 3.6 kOhm to the same node | 0.879 at 3.4 | 11 | 12.74 / 16.21 | 9.22e-3 at 33.0, 8.85e-3 at 24.0 | 1.24 dB | not run | no |
| lead that follows 100 MHz: 220 ohm and 100 fF in series from the gate to VSS | 0.884 at 5.1 | 9 | 11.36 / 12.11 | 7.18e-3 at 104.3, 5.42e-3 at 105.8 | not estimated | not run | no |
| Cc of 1 pF (cap_cmim 25.9 um), no section | 0.986 at 0.1 | 7 | 15.42 / 15.08 | 7.82e-3 at -0.6, 7.50e-3 at -3.9 | not estimated | not run | no |
| the same | 0.986 at 0.1 | 9 | 14.59 / 19.97 | 10.92e-3 at 10.0, 10.69e-3 at 6.2 | | | |

The estimate scales the share of the code that was run and takes the best scale, so it holds only near that code. The trim bench was not run on any candidate, because none was drawn. Code 9 and 11 of today's circuit read 14.57 and 13.44 dBm.

- A lag at the gate turns M1b's share the other way (16 degrees of lag turned it by +9 to +11 degrees) and costs 0.54 dB of NF at ss_hot, from the 2.5 kOhm resistor's noise at M1b's gate. We read this as M1b's share being a difference of gate and drain terms past its g3 zero, which a turn of the gate alone moves the other way.
- A lead from a small Cc and a shunt resistor lets the gate stop following the 100 MHz difference tone (its corner sits near 0.6 GHz), and M1b's share then turned by +12 to +27 degrees against code 11's.
- A lead that keeps the 100 MHz path (a series RC from the gate to VSS) loads x with about 1.9 mS by hand calculation. It lowered the tone at x by 12% and turned M1b's share by 94 to 99 degrees against code 9's.
- A larger Cc raises the gate's swing by 1.3% and M1b's share by 5%, and does not turn it. Code 7 then reads 0.23 dB higher, which moves the peak down the code range rather than deepening it.

## Where it stands
Row pd_improvement stays at 4.63 dB. The limit is the 31 degrees between the two sides of the total at code 0, which no section in M1b's gate feed can change. A lever that turns the two sides of M1b's share apart, or the two sides of the total together, is needed. The difference tone is the part that differs between the sides, and M1b's share moved most when its gate stopped following it, so the path of the 100 MHz tone at x and at M1b's gate is where we would look next.
