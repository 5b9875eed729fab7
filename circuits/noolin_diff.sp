.include noolin_diff_core.sp
.include inductor.sp
.include inductor_pair.sp
.include inductors_diff.sp

.subckt noolin_diff rfin_p rfin_n out_p out_n vdd vss code0 code1 code2 code3 gain en
Xcore rfin_p rfin_n s_p s_n x_p x_n y_p y_n out_p out_n vpd vdd vss code0 code1 code2 code3 gain en
+ noolin_diff_core

* INDUCTORS
XLs s_p vss s_n inductor_pair l={inductance_ls_half} k={coupling}
XLd y_p vdd y_n inductor_pair l={inductance_ld_half} k={coupling}
XLo out_p vss out_n inductor_pair l={inductance_lo_half} k={coupling}
XL2_p x_p y_p inductor l={inductance_l2_side}
XL2_n x_n y_n inductor l={inductance_l2_side}
.ends noolin_diff
