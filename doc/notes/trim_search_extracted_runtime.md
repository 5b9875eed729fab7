# Run time of the trim search on the extraction

The trim bench and the mismatch bench run one search deck on the flat extraction of the drawn core. ngspice sees 5,461 equations there, most of them internal nodes of the 101 fingers with the RF model and the 717 wiring capacitors. This note records where the deck's CPU went, what we cut and what each cut moved.

## Design
The search deck is the one that the note on the run time of the trim search and the note on post-distortion attempt 3 describe. Per code it takes one operating point, M1b's forced sweep and five AC runs (the source and the four ports, each at 0.1, 7.25 and 14.4 GHz). Once per deck it takes M1b's sweep with M1b off, the M1a and M2 DC grids, the admittance at out over the levels of out, and the mixer's levels.

Every operating point, including the one inside each AC run, starts from scratch. On the extraction the first Newton step meets a singular matrix at an internal node of the mixer load's rppd, so every operating point goes through dynamic gmin stepping. It takes about 160 iterations with Sparse 1.3 and about 70 with KLU. A deck of 16 codes holds 191 such operating points, so they set most of the cost.

We made three cuts:
- The search deck runs KLU (`.options klu` ahead of its control section). The two-tone deck keeps Sparse 1.3.
- The control section saves only the 14 vectors that it reads. Before, every analysis kept all of the extraction's vectors, and each `let` and `print` searched them by name. The lets and prints of five AC runs took 0.46 s alone and now take 0.02 s.
- The admittance at out is read at 21 levels of out (100 mV steps) instead of 41. The swing at out reaches 0.6 to 0.76 V with margin, so the order-4 fit of the capacitance keeps 12 to 15 levels.

The M1a, M2 and M1b grids stay as they were, since the note on the M1a fit and the note on post-distortion attempt 3 record what coarser steps did to the cubic terms.

## Where the time goes
Times are ngspice's own elapsed time per group at tt, on the extraction of the core with 101 RF fingers, in one run each. Other runs shared the machine (load average 6 to 10 on 8 cores), so a group's time carries a few percent of noise. The iteration counts are exact.

| group | analyses | before (s) | iterations before | after (s) | iterations after |
|---|---|---|---|---|---|
| M1b off sweep | 1 sweep of 37 points | 1.3 | 370 | 0.4 | 175 |
| per-code operating points | 16 | 10.7 | 2,580 | 2.6 | 1,034 |
| M1b forced sweeps | 16 sweeps of 37 points | 19.5 | 5,896 | 6.9 | 3,288 |
| per-code AC runs | 80, 3 frequencies each | 75.8 | 12,900 | 13.2 | 5,170 |
| M1a grid | 22 by 30 points | 7.3 | 2,304 | 4.2 | 2,109 |
| M2 grid | 11 by 21 points | 3.3 | 993 | 1.7 | 799 |
| out sweep | 1 sweep | 1.2 | 366 | 0.3 | 123 |
| admittance at out | 82 AC runs before, 42 after | 72.9 | 13,776 | 7.2 | 2,974 |
| mixer sweep | 1 sweep of 13 points | 1.2 | 316 | 0.2 | 117 |
| mixer levels | 13 AC runs | 12.3 | 2,184 | 2.9 | 1,191 |
| whole deck, ngspice CPU | | 205.7 | | 40.1 | |

At ss_hot the deck took 228.8 s of CPU before and 42.4 s after. With KLU and the saves but 41 levels at out it took 48.5 s at tt and 50.3 s at ss_hot.

## What each cut moved
We ran the deck before and after on one snapshot of the extraction, with the same header, and composed every code.

| cut | largest move of a code's IIP3, tt | ss_hot | CPU at tt |
|---|---|---|---|
| KLU and the saves | 0.000001 dB | 0.000001 dB | 205.7 s to 48.5 s |
| the saves alone | none, the values agree to the last printed digit | none | |
| 21 levels at out | 0.050 dB (code 1) | 0.019 dB (code 0) | 48.5 s to 40.1 s |

Composed IIP3 per code, before and after all three cuts:

| code | tt before (dBm) | tt after (dBm) | move (dB) | ss_hot before (dBm) | ss_hot after (dBm) | move (dB) |
|---|---|---|---|---|---|---|
| 0 | 9.795 | 9.786 | -0.009 | 6.657 | 6.638 | -0.019 |
| 1 | 14.002 | 13.952 | -0.050 | 11.045 | 11.038 | -0.007 |
| 2 | 14.950 | 14.952 | +0.003 | 11.459 | 11.454 | -0.005 |
| 3 | 15.990 | 15.994 | +0.004 | 11.842 | 11.840 | -0.002 |
| 4 | 16.948 | 16.953 | +0.005 | 12.177 | 12.179 | +0.002 |
| 5 | 17.511 | 17.516 | +0.004 | 12.469 | 12.469 | -0.000 |
| 6 | 17.411 | 17.413 | +0.002 | 12.702 | 12.701 | -0.001 |
| 7 | 16.498 | 16.494 | -0.004 | 12.865 | 12.864 | -0.001 |
| 8 | 15.597 | 15.593 | -0.004 | 12.965 | 12.963 | -0.002 |
| 9 | 14.866 | 14.863 | -0.003 | 13.008 | 13.006 | -0.002 |
| 10 | 14.295 | 14.292 | -0.003 | 13.005 | 13.002 | -0.002 |
| 11 | 13.826 | 13.824 | -0.002 | 12.964 | 12.962 | -0.002 |
| 12 | 13.477 | 13.475 | -0.002 | 12.897 | 12.894 | -0.003 |
| 13 | 13.129 | 13.127 | -0.002 | 12.811 | 12.808 | -0.003 |
| 14 | 12.856 | 12.854 | -0.002 | 12.715 | 12.712 | -0.003 |
| 15 | 12.628 | 12.626 | -0.002 | 12.615 | 12.612 | -0.003 |

The search picks code 5 at tt and code 9 at ss_hot, before and after. At ss_hot codes 9 and 10 lie 0.003 dB apart before and 0.004 dB after, so the pick there rests on a near tie that any change of the composition can turn.

The largest move sits at code 1 at tt, next to the null, where the composition's two sides read 14.62 and 14.00 dBm and the charge at out weighs most. Where the budget of 0.1 dB must hold with more margin, going back to 41 levels (OUT_SWEEP in the trim search) costs about 8 s of CPU a deck and moves nothing.

The whole trim bench at tt on the same extraction took 176 s of ngspice CPU after the cuts, against 343 s in the sign-off run before them, with 40.6 s in the search. The two-tone readings did not move (13.86 dBm at code 5 and 7.14 dBm at code 0), and the two-tone run's operating points, taken with Sparse 1.3, passed the bench's comparison with the search's.

One mismatch sample (tt, seed 1) took 221.5 s of ngspice CPU in the sign-off run before the cuts and 39.1 s after, on the same extraction. It picks code 5 both times and every code agrees to within 0.01 dB of the printed values. Thirty samples now cost about 20 CPU minutes instead of 108.

## Not kept
- `.options gminfactor=1000` cut the operating point at ss_hot from 71 to 34 iterations. At tt the per-code operating points then took about 730 iterations each and the deck ran 247 s, so the setting is not safe across corners.
- `.options rshunt=1e12` removed the singular matrix but the first operating point took 1,765 iterations.
- ngspice has no way to share one operating point between AC runs of a nonlinear circuit. Each AC run solves its own, which is why the operating point's cost, not the AC solves, sets the time of the per-code runs.

## Open
- The two-tone deck still runs Sparse 1.3 and keeps every vector until its `save v(out)`. Its operating points would gain the same way, but we have not measured what KLU does to the transistor IIP3.
- The M1b forced sweeps are now the second largest group (6.9 s). Each begins with an operating point from scratch.
