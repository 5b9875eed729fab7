.subckt noolin rfin out vdd vss code0 code1 code2 code3
Xcore rfin s x y out vpd vdd vss code0 code1 code2 code3 noolin_core
XLs s vss inductor l=1.1n
XL2 x y inductor l=0.9n
XLd vdd y inductor l=2.2n
XLo out vss inductor l=3.3n
Xwire s x y xcore_tap vss wire_load
.ends noolin
