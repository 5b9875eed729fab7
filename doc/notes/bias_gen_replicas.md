# Replica density of vb1 and vb2

## What failed
The first cut of bias_gen ran the vb1 replica MR1 (one 4 um finger of M1a, diode-connected) at 5.1 uA/um, the density that M1a should carry. In the bias-only deck at tt, with a 400 um NMOS at vb1 and its drain at VDD, M1a carried 8.7 uA/um (3.46 mA) instead of 5 uA/um (2 mA).

## Cause
The replicas sit at Vds = Vgs (about 0.5 V for MR1 and 0.7 V for MR2), while M1a and M2 see nearly the whole supply. At L = 0.13 um the NMOS has gds/ID of about 1/V near gm/ID 15 (nmos_l130 table), so DIBL lifts M1a's density well above the replica's. The PMOS is better but still gains about 14%.

## Fix
We set the replica currents for the real drain voltages, not for the target density. With M1a at 300 um and M2 at 96 um, the macro at tt reads:

| replica | density in the replica | density in the RF device | RF current |
|---|---|---|---|
| MR1 (vb1) | 6.4 uA/um | 9.8 uA/um | 2.93 mA |
| MR2 (vb2) | 32 uA/um | 36 uA/um | 3.49 mA |

The ratio follows VDD, because the replica's drain does not. In the bias-only deck at tt, M1a moves by about ±10% and M2 by about ±14% between 1.08 V and 1.32 V. The reference current moves by ±5.5% over the same range, and the rest comes from the RF devices' own DIBL and from the drain of the vb2 sink, which follows VDD.

## Mismatch
We ran 20 seeded mismatch samples of the bias-only deck at tt. The reference current spreads by 1.7% (one sigma), M1a's current by 6.9% and M2's by 5.1%. With a single-finger MR1 and the 400 um load, M1a's spread was 8.5%, and four fingers only brought it to 7.9%, because the kit draws a 2 nm length offset once per instance whatever its size, and at L = 0.13 um that term outweighs the threshold term.
