.subckt pd_aux x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 m=2
.ends pd_aux

.subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3
XM1 x vb1 s vss sg13_lv_nmos w=4u l=0.13u m=75
Xpd x vpd vss pd_aux
XM4 out vb2 y vdd sg13_lv_pmos w=4u l=0.13u m=24
C1 xpd_gate vss 0.4f
.ends noolin_core
