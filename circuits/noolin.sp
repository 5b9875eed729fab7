.include noolin_core.sp
.include inductor.sp

.subckt noolin rfin out vdd vss code0 code1 code2 code3
Xcore rfin s x y out vpd vdd vss code0 code1 code2 code3 noolin_core

* INDUCTORS
XLs s vss inductor l=2.25n                            ; 3.3 mV DC drop
XL2 x y inductor l=1.0n
XLd vdd y inductor l=1.4n                             ; 5.1 mV DC drop at the default code
XLo out vss inductor l=12n                            ; 21 mV DC drop

.ends noolin
