* 1 mA in each side, gates at 0.75 V, 100 ohm degeneration
.subckt mixer_load in vddm vss
XCin in gate cap_cmim w=25.8u l=25.8u
XM1 vddm gate source1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2 vddm gate2 source2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XRs1 source1 tail vss rppd w=2u l=0.5u
XRs2 source2 tail vss rppd w=2u l=0.5u
Itail tail vss 2m

* gate bias
Vbias bias vss 0.75
XRb1 gate bias vss rppd w=0.5u l=19.1u
XRb2 gate2 bias vss rppd w=0.5u l=19.1u
XCdec gate2 vss cap_cmim w=36.5u l=36.5u
.ends mixer_load
