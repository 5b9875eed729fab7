.subckt cg_stage s x vb1 vss
XM1a x vb1 s vss sg13_lv_nmos w=4u l=0.13u ng=1 m=75 pre_layout=0 rfmode=1
+ as=0.768p ad=0.768p ps=4.437u pd=4.437u               ; gm/ID 13, 2.9 mA (10 uA/um), gm 37 mS, fT 19 GHz with overlaps

* GATE DECOUPLING
* 5 pF holds the gate within 4.4 ohm of vss at 7.25 GHz.
XCdec vb1 vss cap_cmim w=57.7u l=57.7u
.ends cg_stage
