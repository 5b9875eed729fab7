* The single-ended bench's mixer pair with both gates driven, 1 mA a side
.subckt mixer_load_diff in_p in_n vddm vss
XCin_p in_p gate_p cap_cmim w=25.8u l=25.8u
XCin_n in_n gate_n cap_cmim w=25.8u l=25.8u
XM1 vddm gate_p source1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 vddm gate_n source2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRs1 source1 tail vss rppd w=2u l=0.5u
XRs2 source2 tail vss rppd w=2u l=0.5u
Itail tail vss 2m

* gate bias
Vbias bias vss 0.75
XRb1 gate_p bias vss rppd w=0.5u l=19.1u
XRb2 gate_n bias vss rppd w=0.5u l=19.1u
.ends mixer_load_diff
