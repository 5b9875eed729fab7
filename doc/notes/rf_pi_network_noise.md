# M2's noise and the pi-network

## What failed
With the first pi-network (L2 = 2 nH, Ld = 2 nH, C2 = 50 fF, M2 at 48 um and 2.5 mA) M2 was the largest noise contributor: F - 1 of 0.89 at 7.25 GHz against a budget of 0.1, and the NF read 4.9 dB at tt.

## Cause
M2's channel noise reaches out as i_n / (1 + gm2 Z_y), where Z_y is the impedance at y with M2 removed. The signal share is gm2 Z_y / (1 + gm2 Z_y). M2's input-referred contribution is therefore about gamma (Rs + Zin)^2 / (gm2 Rs |Z_y|^2), and reaching 0.1 needs |Z_y| near 400 ohm across the band. With 200 fF or more at x and y, a tuned node cannot hold that at both band edges, and C2 only lowers Z_y further.

## Fix
A coordinate search over the passives and the M2 size (gain, S11 and NF at 11 points from 6.0 to 8.5 GHz per step) gave:
- no C2. Each 20 fF of C2 costs 0.1 dB of NF, because M2's source (60 fF) and the wiring already exceed what the network wants.
- L2 = 1.0 nH and Ld = 1.4 nH, so x and y act nearly as one node tuned by Ld.
- M2 at 96 um and 3.5 mA (gm near 17 mS). At 68 um and 3.47 mA the NF was 0.2 to 0.3 dB worse.

With the real bias blocks at tt and M1b off (code 0), M2 now contributes 0.07 of F - 1 at 7.25 GHz. At the default code it contributes 0.89, because M1b's 6 mS at x lowers the impedance that keeps M2's noise from out (see the note on M1b's noise at the IIP3 peak). Those shares are of the first cut's 16 um M1b. With the 3.5 um M1b, M2 contributes 0.20 and M1b 0.20 at code 8.
