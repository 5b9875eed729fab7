# Time steps of the tone bench

## What failed
The first function deck ran `tran 1p 1.016u` and was stopped after 10 minutes. When no maximum step is given, ngspice caps the step at the print step, so the whole microsecond ran at 1 ps.

With a long print step instead (`tran 10n`), the deck took 0.5 s and read 8.1 dB. ngspice sets no breakpoint where a delayed sine starts, so its steps stayed near 6 ns through the tone and sampled it at random.

## Fix
A pulse train starting with the tone (2 ps edges every 2 ps, on a resistor of its own) puts a breakpoint every 2 ps while the tone runs. The steps stay long during the supply ramp and the bias settling, and sit near 1 ps during the tone. At tt the deck takes about 40 s. The gain read over 40 periods moved by 0.002 dB when the window started 5, 10, 15 or 20 ns after the tone, so 10 ns of settling is enough.
