# M1b's fit under the Cc fault

## What failed
With the Cc fault planted (Cc's top plate on VDD), the trim bench stopped at tt with "10 points for 8 terms of M1b" instead of printing the model's improvement over code 0, so the fault would have been caught by a crash and not by a figure.

## Cause
M1b's gate no longer follows x, so its two-tone swing falls to the common floor of 0.1 V. M1b's diagonal sweep steps 20 mV, which leaves 10 points in that window for the seven terms and the constant of its polynomial, and the fit asks for three points more than terms.

## Fix
M1b's window is at least 0.13 V (M1B_SWING_FLOOR in tools/trim.py). In the design its swing is near 0.19 V at every corner, so its fit is unchanged. With the fault the bench now prints model_pd_gain_db of about 0 dB, and row model_pd_improvement catches it (-0.01 dB in the sign-off run of f6340ef).
