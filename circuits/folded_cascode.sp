.subckt folded_cascode y out vb2 vdd vss
XM2 out vb2 y vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=24 pre_layout=0 rfmode=1
+ as=0.81p ad=0.76p ps=4.738u pd=4.38u                  ; gm/ID 5, 5.1 mA (53 uA/um), Vdsat 0.34 V, about 45 fF at the drain

* GATE DECOUPLING
XCdec vb2 vss cap_cmim w=44.7u l=44.7u                ; 3 pF
.ends folded_cascode
