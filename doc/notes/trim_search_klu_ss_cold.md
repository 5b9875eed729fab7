# Trim search hang under KLU at ss_cold

## What failed
With the wider trim window (unit 2.2 um, offset 21.6 um, note on the trim window at the slow, cold corner), `signoff sim signoff/noolin.toml trim --corner ss_cold` ran until signoff ended it after 20 minutes (/tmp/runs/window/trim_ss_cold_a1). The search deck had written every code's runs and the mixer levels -0.8 to -0.1 V within six minutes. It then spent 14 minutes of CPU in the operating point of level 0.0 V and wrote nothing more. The bench at tt finished under KLU on the same tree.

## Cause
Not yet known. The window as drawn (commit e0a724f, rebuilt in a copy of its tree) finished the same bench under KLU in 172 s, with code 14 and 9.64 dBm (/tmp/runs/window/trim_ss_cold_old), so the DAC's new resistor lengths alone tip the solver at this operating point. The fallback to Sparse 1.3 in tools/trim.py (note on the trim search at the slow, cold crossing) runs only when the KLU deck fails, and a deck that never returns does not fail. The same deck with Sparse 1.3 finished in 264 s and gave code 12 and 9.65 dBm (/tmp/runs/window/trim_ss_cold_a1_sparse).

## Fix
The wider window was not kept, so the sign-off does not meet the hang. A window change of this kind needs a bound on the KLU deck by iteration count first, so that a stuck operating point fails and the Sparse deck runs.
