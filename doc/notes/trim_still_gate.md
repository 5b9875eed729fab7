# Trim search on a still M1b gate

## What failed
With Cc's top plate on the supply instead of x (the planted fault of the post-distortion row), the trim bench at tt stopped with "3 points for 8 terms of M1b" and printed no figure. A bench that crashes catches nothing, so the fault went unjudged.

## Cause
Each fit window is the two-tone swing of its controlling voltage, with a floor of 20 mV. With the gate's feed from x cut, M1b's gate hardly moves, and the window fell to the floor. The diagonal sweep of M1b steps 20 mV, so the window held three points for a fit of order 7.

## Fix
The floor is 0.1 V, which keeps nine points of a 20 mV sweep in every window. At tt the pick, iip3_dbm and iip3_off_dbm stayed the same (code 15, 14.075 and 7.526 dBm), and the prediction moved from 16.37 to 16.74 dBm, because M1a's source window had been below the new floor. At ss_hot the pick moved from code 14 to code 15, where the transistors read 9.95 dBm against 9.87. The faulted circuit now runs and reads a pd_gain_db of 0.07 dB at tt. A test fits a still gate at full order.
