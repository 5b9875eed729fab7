.subckt cg_stage s x vb1 vss
XM1a x gate s vss sg13_lv_nmos w=400u l=0.13u
+ ng=100
XRfeed gate vb1 vss rppd w=0.5u l=2u
XCdec gate vss cap_cmim w=30u l=30u
.ends cg_stage

.subckt pd_aux x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; post-distortion
XCc x gate cap_cmim w=15u l=15u
XRg gate vpd vss rppd w=0.5u l=45u
.ends pd_aux

.subckt folded_cascode y out vb2 vdd vss
XM2 out vb2 y vdd sg13_lv_pmos w=48u l=0.13u ng=12
XCdec vb2 vdd cap_cmim w=30u l=30u
.ends folded_cascode

.subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3
Xinput s x vb1 vss cg_stage
Xaux x vpd vss pd_aux
Xcascode y out vb2 vdd vss folded_cascode
.ends noolin_core
