# Supply voltage inside a bench's control section

## What failed
The first power deck computed power_mw as the measured current times $&vdd. ngspice stopped with "&vdd: no such variable", because a .param is not visible to the control language.

## Fix
The power deck measures the average of v(vdd) over the same window as the supply current and multiplies the two. The supply source stays the only place where {vdd} is used.
