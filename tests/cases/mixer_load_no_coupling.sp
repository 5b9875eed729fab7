.subckt mixer_load in vddm vss
XR in gate vss rppd w=2u l=0.5u
XM1 vddm gate source1 vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends mixer_load
