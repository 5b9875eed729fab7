# Integration method of the two-tone on the extraction

## What failed
Once the Verilog-A model ran its own two-tone, it read 11.5 dBm at code 0 at tt, while the transistor two-tone of the extracted core had read 7.90 dBm there in every sign-off run so far. The model and the transistors agreed within 0.1 dB at code 6 (14.7 dBm), so the post-distortion improvement of 6.8 dB that the sign-off had printed rested on the code-0 figure alone.

## Cause
The corner header carries the project's options, `method=gear reltol=1e-4`, which keep the kit's MOS out of "timestep too small" in the long transients. At the two-tone's 2 ps steps, gear's damping and its step control leave a spurious third-order product on the extraction near -67 dBc at code 0. We ran the same transistor two-tone at code 0 four ways at tt:

| integration | largest step | IIP3 at code 0 (dBm) |
|---|---|---|
| gear, reltol 1e-4 | 2 ps | 7.90 |
| gear, reltol 1e-4 | 1 ps | 11.40 |
| trapezoidal, reltol 1e-4 | 2 ps | 11.35 |
| trapezoidal, reltol 1e-4 | 1 ps | 11.42 |

At code 6 the first three read 14.71, 14.75 and 14.74 dBm. The model reads 11.42 to 11.50 dBm at code 0 under either method.

## Fix
- The trim bench's two-tones, on the transistors and on the model alike, run the trapezoidal rule at 2 ps steps (`.options method=trap` after the corner header). The characterisation deck and every other bench keep the corner's options.
- The post-distortion improvement at tt is 3.4 dB with the fix, below the specification's 5 dB, so row pd_improvement is open again (note on the post-distortion improvement after the integration fix).
- The recorded IIP3 against code (make iip3-sweep) was run again with the fix. The crossings in doc/runs/crossings.md were run before it, so their IIP3 figures at low codes are pessimistic.
