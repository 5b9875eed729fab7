.include noolin_core.sp
.include inductor.sp
.include inductors.sp

.subckt noolin rfin out vdd vss code0 code1 code2 code3 en
Xcore rfin s x y out vpd vdd vss code0 code1 code2 code3 en noolin_core

* INDUCTORS
XLs s vss inductor l={inductance_ls}
XL2 x y inductor l={inductance_l2}
XLd vdd y inductor l={inductance_ld}
XLo out vss inductor l={inductance_lo}

.ends noolin
