* flat, as the extraction writes it: devices one a finger and renumbered, nets joined by underscores
.subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3
XM1 x vb1 s vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1 as=0.768p ad=0.768p
XM2 x vb1 s vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1 as=0.768p ad=0.768p
XM3 x xpd_gate vss vss sg13_lv_nmos w=1.75u l=0.13u pre_layout=0 rfmode=1
XM4 out vb2 y vdd sg13_lv_pmos w=4u l=0.13u pre_layout=0 rfmode=1
XC1 x xpd_gate cap_cmim w=18.3u l=18.3u
XR1 xpd_gate vpd vss rppd w=0.5u l=38u
C1 vb1 vss 2.1f
C2 xpd_gate vss 0.4f
.ends noolin_core
