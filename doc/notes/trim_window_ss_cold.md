# Trim window at the slow, cold corner

## What failed
The transistors' best code was 13 at ss_cold and the search picked 14 there (recorded IIP3 against code, commit 8009ccd). The mismatch bench at ss_cold (`make mismatch-ss-cold` on the circuit of commit e0a724f, the recorded mismatch run at ss_cold, model figures) picked codes 9 to 15, mean 13.07 and sigma 1.72. Eighteen of the 30 picks lay above code 12, and nine sat at code 15, the top of the window, so the true spread is wider than the run shows. The lowest IIP3 after trim was 9.24 dBm (sample 8) and at the default code 7 it was 7.11 dBm (sample 21), both far above the -6 dBm of the mismatch row.

## Cause
The IIP3 peak moves much less in volts at M1b's gate than in codes. The DAC's offset and step are idac times rppd, and the beta multiplier makes that product fall as mobility and the bias resistor rise. The wcs corners need the highest vpd (a larger Ro gives M2 more product for M1b to cancel) and give the lowest I.R, while the bcs resistors at ss_bcs_rc lower the peak and raise I.R.

We took the peak's vpd from the recorded runs and the window's taps from operating points of the schematic bias_gen and trim_dac (one deck per corner, /tmp/runs/window/dac). The extraction changes neither the DAC's DC levels nor the RF path, so a peak keeps its vpd when the window moves. At the four signed-off corners the peak is the transistors' best code of the IIP3 sweep. At the crossings only the search's model pick exists (recorded crossings, commit 9919f6e), which lay one or two codes from the transistors' best at the signed-off corners.

| corner | replica (V) | peak vpd (V) | source | code before | codes 1 to 15 after (V) | step after (mV) | code after |
|---|---|---|---|---|---|---|---|
| tt | 0.540 | 0.769 | transistors | 8 | 0.683 to 0.888 | 14.6 | 6.9 |
| ss_hot | 0.557 | 0.834 | transistors | 12 | 0.699 to 0.899 | 14.3 | 10.4 |
| ss_cold | 0.587 | 0.781 | transistors | 13 | 0.682 to 0.817 | 9.6 | 11.3 |
| ff_cold | 0.519 | 0.756 | transistors | 8 | 0.667 to 0.880 | 15.2 | 6.9 |
| ss_cold_typ_rc | 0.593 | 0.779 | model pick | 12 | 0.688 to 0.824 | 9.7 | 10.4 |
| ff_hot_low_vdd | 0.472 | 0.791 | model pick | 11 | 0.642 to 0.885 | 17.3 | 9.6 |
| ss_bcs_rc | 0.597 | 0.747 | model pick | 3 | 0.727 to 0.916 | 13.4 | 2.5 |
| ff_wcs_rc | 0.483 | 0.746 | model pick | 9 | 0.640 to 0.860 | 15.8 | 7.7 |

The peaks span only 0.746 to 0.834 V, but 3 to 13 codes. At ss_hot and ss_cold the peak is flat (within 0.12 dB over four codes), so a pick there moves by a code or two with little change in IIP3.

## What the rule needs
- Code 2 at ss_bcs_rc's peak and code 12 at the top of ss_cold's mismatch spread. We estimate that top at 0.825 V (mean plus 3 sigma of the picks, about code 18 of the old window), which still undercounts the nine picks held at code 15.
- With uniform steps that is a step of 19.7 mV at tt and a top of 0.97 V at ss_hot. MP4 leaves saturation above about 0.94 V at 1.08 V, and the noise bench's worst code would cost about 0.15 dB of NF at ss_hot against 0.11 dB of margin.
- A smaller replica raises its Vgs and shrinks the spread only a little, while its mismatch grows as one over the root of its area. The same estimate gives these tops at ss_hot.

| replica | Vgs at tt (V) | top at ss_hot for codes 2 to 12 (V) |
|---|---|---|
| two 1.25 um fingers (as drawn) | 0.540 | 0.971 |
| one 1.25 um finger | 0.596 | 0.956 |
| four 1.25 um fingers | 0.494 | 0.982 |
| one 0.6 um finger | 0.683 | 0.915 |

So the offset, step and replica alone cannot hold every corner, crossing and the 3-sigma mismatch spread at ss_cold within codes 2 to 12 at 1.08 V. We placed the window as far as MP4 and the NF margin allow, and left the rest open.

## Attempt 1, not kept
- The unit is 2.2 um by 1 um of rppd (about 640 ohm, 14.6 mV at tt and 9.6 mV at ss_cold). The offset is 21.6 um by 1 um (about 5.7 kOhm, 0.129 V at tt). The replica is unchanged.
- The top is 0.899 V at ss_hot, where MP4 keeps 45 mV above Vdsat at 1.08 V and idac falls from 20.7 to 20.6 uA. The top rose by 27 mV at ss_hot, which costs about 0.04 dB of NF at code 15 by the estimate in trim_dac.sp.
- The largest step is 17.3 mV at ff_hot_low_vdd and 15.2 mV at ff_cold, below the narrowest 1-dB width of the peak (32 mV at ff_cold, from the IIP3 sweep).
- The peaks now lie at codes 2.5 to 11.3. The ss_cold mismatch picks, mapped by vpd, would lie at codes 7.7 to 13.0 and beyond for the nine held at 15, so the window still fails the mismatch part of the rule.

Results of attempt 1 on the extracted core (the wider window on the circuit of commit e0a724f, code 6 as the default):

| run | corner | figures | folder |
|---|---|---|---|
| `signoff run signoff/noolin_core.toml` | all | SIGNOFF PASS (DRC, LVS, function_drawn, layout fault) | /tmp/runs/window/core_a1 |
| trim | tt | code 6, 14.89 dBm on the transistors, model 15.39 dBm (0.50 dB), code 0 10.22 dBm, improvement 4.67 dB | /tmp/runs/window/trim_tt_a1 |
| trim | ss_cold | timed out after 20 minutes in the search deck under KLU | /tmp/runs/window/trim_ss_cold_a1 |
| trim, search deck on Sparse 1.3 | ss_cold | code 12, 9.65 dBm on the transistors, model 10.90 dBm (1.25 dB) | /tmp/runs/window/trim_ss_cold_a1_sparse |
| noise | ss_hot | nf_max_db 4.92 dB (4.89 dB before) | /tmp/runs/window/noise_ss_hot_a1 |
| trim | ss_hot | code 9, 11.37 dBm on the transistors, model 12.20 dBm (0.83 dB) | /tmp/runs/window/trim_ss_hot_a1 |
| trim | ff_cold | code 6, 16.54 dBm on the transistors, model 15.40 dBm (1.15 dB) | /tmp/runs/window/trim_ff_cold_a1 |
| trim, tools/recorded_runs.toml | ss_bcs_rc | code 3, 13.69 dBm on the transistors, model 14.73 dBm (1.04 dB) | /tmp/runs/window/trim_ss_bcs_rc_a1 |
| trim, tools/recorded_runs.toml | ss_cold_typ_rc | code 11, 10.10 dBm on the transistors, model 11.56 dBm (1.45 dB), search on Sparse 1.3 after KLU failed | /tmp/runs/window/trim_ss_cold_typ_rc_a1 |

- At tt the search picks code 6, whose vpd (0.757 V) is that of the old default code 7, so the default code moves to 6 and the power and function benches see the same gate voltage.
- At ss_cold the pick moved from code 14 to 12 at the same vpd (0.788 V), and the transistors read 9.65 dBm as before (9.64 dBm).
- Before the change the search picked 10 at ss_hot (11.26 dBm), 7 at ff_cold (16.53 dBm), 3 at ss_bcs_rc (13.47 dBm) and 12 at ss_cold_typ_rc (10.14 dBm, 1.435 dB of model error). The model still picks code 3 at ss_bcs_rc, so the low end of the window holds by the model, with one code to spare.
- The ss_cold search under KLU stopped at the operating point of the mixer level 0.0 and ran until signoff ended it. The note on the KLU hang at ss_cold records it. The Sparse run used a copy of the tree whose only change was the search deck's solver line.

## Where it stands
The wider window was not kept. Its search deck hangs under KLU at ss_cold (note on the trim search hang under KLU at ss_cold), and by vpd it still leaves the mismatch spread at ss_cold above code 12. The DAC stays as drawn in commit e0a724f.

With Lo at 9 nH (note on post-distortion and the output tank) the transistors' best code is 8 at tt and ff_cold, 13 at ss_cold and 15 at ss_hot, where the peak lies within 0.4 dB over codes 11 to 15. The rule of a best code within 2 to 12 is therefore not met at the slow corners, and it stays in signoff/pending. Holding it needs a lever beyond the DAC's offset, step and replica.

- An idac set by a Vgs over an rppd in bias_gen, so that the step follows a Vgs and a ratio of resistors and rises at the slow, cold corner instead of falling by a third.
- A lower peak vpd at the wcs corners from the RF side.
- A smaller spread of M1b's peak under mismatch, from a larger M1b and replica, which costs NF at the window's top (note on the noise figure against the plan's budget).
