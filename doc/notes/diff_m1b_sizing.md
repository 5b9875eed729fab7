# The differential's M1b against the plan's size

## What failed
The plan sized the differential's M1b at about twice the single-ended cubic current, four 1.0 um fingers a side, for the boosted M1a. With L2 at 2.2 nH a side, every code from 1 to 15 read 3 to 3.7 dB below code 0 in high gain at tt. M1b's product was far larger than the code-0 product and lay 60 to 80 degrees off the opposite of it over the window of the shared DAC.

## Cause
- The pair's code-0 product is smaller than the plan's estimate. The coupled pairs keep the second harmonic and the difference tone off x and y, so little of the product comes from second-order mixing, and the half circuit's product at code 0 is not 1.8 times the single-ended one.
- M1b's product follows v(x) cubed, so its angle moves three times as far as the angle of x against s. With 2.2 nH the angle missed by about 40 degrees in low gain, which held the low mode's improvement under 4 dB for every width.

## Fix
We swept M1b's width (one finger at L = 0.13 um) and L2 with two-tone decks of the macro at tt on the schematic, at every code from 1 to 12 in both modes. These were scratch runs outside the repository at 2 ps steps, whose code-0 figures read about 1.4 dB low (note on the two-tone time step), so only the codes against each other are compared here.

| M1b | L2 a side | best high-mode code | its improvement | best low-mode code | its improvement |
|---|---|---|---|---|---|
| 0.6 um | 2.2 nH | 1 | 6.6 dB | 1 | 4.0 dB |
| 0.6 um | 2.7 nH | 4 | 10.4 dB | 1 | 5.4 dB |
| 0.7 um | 3.2 nH | 8 | 9.2 dB | 3 | 7.5 dB |
| 0.8 um | 3.2 nH | 7 | 6.8 dB | 4 | 9.6 dB |
| 0.8 um | 3.0 nH | 6 | 7.3 dB | 3 | 9.3 dB |
| 0.85 um | 3.0 nH | 6 | 6.5 dB | 3 | 10.9 dB |
| 0.9 um | 3.0 nH | 6 | 5.8 dB | 3 | 13.5 dB |

- A wider M1b buys the low mode and costs the high mode, because the low mode's product has no output-stage part to cancel and needs more of M1b's current (note on the split by device).
- The plan's rows ask for the low mode's IIP3 to be at least the high mode's. With 0.7 um the low mode read 3.8 dB below the high mode, and with 0.8 um the two met within 0.1 dB at 1 ps steps.
- We keep 0.85 um and 3.0 nH. The two-tone bench at 1 ps steps reads 14.18 dBm at code 6 and 16.56 dBm at code 3, improvements of 5.21 and 10.27 dB (signoff sim of the two-tone bench at tt on the schematic, with this design).
- L2 of 3.0 nH raises the high-mode gain from 15.1 to 18.1 dB and brings Sdd11 from -9.5 to -7.7 dB, which leaves little margin for the corners and the extraction.
