# Tone window of the wake bench

## What failed
A test of the wake bench on a behavioural macro with 0.6 V of DC at out read a gain of 11.88 dB where the macro's gain was 12.00 dB. With no DC at out the error was 0.009 dB.

## Cause
The deck passed the window's end to `tran` and to `meas` as text through `$&`, which ngspice writes with six digits. At 1.3 us that is 10 ps, so the window ran 2.8 ps past its 40 periods, while the amplitude was divided by the exact length. Over a part period the DC at out no longer integrates to zero against the carrier. `set numdgt` does not change what `$&` writes.

## Fix
`meas` takes the window's ends by vector name (`from=t_start to=t_stop`), which keeps full precision, and the transient runs 20 ps past the window, so the rounded stop time cannot cut it short. The test with DC at out now reads within 0.03 dB. The real out sits at 0 V through Lo, so the extracted figures moved by about 0.01 dB. The wake envelope deck reads its windows the same way.
