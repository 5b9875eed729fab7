# Run time of the trim search

This note describes the deck before attempt 3, which added a fourth AC port, the M2 grid and the runs for the charge at out (see the note on post-distortion attempt 3).

## What failed
The first search deck ran 16 codes of operating point, DC sweep and AC in one ngspice process and took 46 s on a scratch core, against the 30 s that the CPU budget allows for 16 codes. Timing the pieces alone gave about 25 s, so the rest was ngspice itself: every analysis adds a plot that stays in memory, and later commands slowed as the plots piled up (37.6 s for the deck alone).

A second trap showed while cutting the number of AC runs. `ac lin 2 7.25g 14.5g` returns only the 7.25 GHz point, because ngspice drops the end point of a two-point linear sweep.

## Fix
- Each code's block ends with `destroy all`, once its values are printed. The same deck then took 23 s.
- Each excitation (the source and the three injection ports) gets one `ac lin 3 0.1g 14.4g`, which returns 0.1, 7.25 and 14.4 GHz, so each port costs one operating point instead of three. The second-order bins lie at 14.4, 14.5 and 14.6 GHz, and 14.4 GHz (2 f1) stands for all three.
- The code is set by `alter` of the four bit sources instead of `alterparam` and `reset`, which re-reads the netlist.
- The M1a grid steps 15 mV at s and 30 mV at x (see the note on the M1a fit).

The search then took 13 to 14 s for 16 codes on the scratch core.
