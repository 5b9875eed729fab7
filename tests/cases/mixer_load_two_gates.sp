.subckt mixer_load in vddm vss
XCin in gate cap_cmim w=25.8u l=25.8u
XCin2 in gate2 cap_cmim w=25.8u l=25.8u
XM1 vddm gate source1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 vddm gate2 source2 vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends mixer_load
