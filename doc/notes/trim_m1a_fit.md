# Order of the M1a fit

This note describes the search before attempt 3. Since then M1b's sweep steps 20 mV and M2 is fitted over its source and drain, as the note on post-distortion attempt 3 describes.

## What failed
With the M1a grid coarsened from 10 by 25 mV to 15 by 30 mV steps (source by drain), the least-squares fit of total order 7 in the two voltages (36 terms) no longer held. Its cubic term in the source voltage read -3.0 A/V^3 instead of -0.22 A/V^3 and jumped from code to code by up to 50%, because the window about each code's operating point took in a slightly different set of grid points. The predicted IIP3 moved by up to 1.2 dB between neighbouring codes.

## Fix
M1a is fitted to total order 5 (21 terms). On the coarse grid this reproduced the predicted IIP3 of the fine grid (5 by 10 mV steps, order 7) within 0.02 dB at every code on the scratch core, and the cubic term stays within 0.3% across codes. The single-variable fits of M1b and M2 keep order 7, since their sweeps step 10 mV along one axis.
