.subckt cg_stage s x vb1 vss
XM1a x vb1 s vss sg13_lv_nmos w=4u l=0.13u ng=1 m=75 pre_layout=0 rfmode=1
+ as=0.768p ad=0.768p ps=4.437u pd=4.437u
XCdec vb1 vss cap_cmim w=57.7u l=57.7u
.ends cg_stage

.subckt pd_aux x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 m=2 pre_layout=0 rfmode=1
XCc x gate cap_cmim w=18.3u l=18.3u
XRg gate vpd vss rppd w=0.5u l=38u
.ends pd_aux

.subckt folded_cascode y out vb2 vdd vss
XM2 out vb2 y vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=24 pre_layout=0 rfmode=1
XCdec vb2 vss cap_cmim w=44.7u l=44.7u
.ends folded_cascode

.subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3
XCin rfin s cap_cmim w=57.7u l=57.7u
Xcg s x vb1 vss cg_stage
Xpd x vpd vss pd_aux
Xfc y out vb2 vdd vss folded_cascode
.ends noolin_core
