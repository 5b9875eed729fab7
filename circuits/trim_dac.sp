* TRANSMISSION GATE
* Minimum-size switches, because the tree drives no DC load and only has to settle vpd
* into the Rg-Cc feed of M1b. The nmos passes the low taps, the pmos helps at the top
* of the string at ss_cold.
.subckt trim_dac_gate a b on off vdd vss
XMn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp a off b vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_dac_gate

.subckt trim_dac vdd vss powerdown idac code0 code1 code2 code3 vpd

* SIZING
* The top of the window (code 15, the idac node) is 0.87 V at ss_hot, where MP4 of bias_gen
* keeps 72 mV above Vdsat at 1.08 V. A higher top costs MP4's saturation and about 0.015 dB
* of NF at ss_hot per 10 mV. idac falls by a third at ss_cold, so the step there is 8.5 mV
* against 12.9 mV at tt.
* Offset of 21 um by 1 um (about 5.5 kOhm), 0.126 V at tt, between the replica and t0.
.param offset_length=21u
* Unit of 1.9 um by 1 um, about 560 ohm, 12.9 mV at 23 uA.
.param unit_length=1.9u

* REPLICA OF M1B
* Two 1.25 um fingers at M1b's length, 9 A/m. Its Vgs (0.54 V at tt) follows M1b's threshold
* over corners. A twin of M1b's 1.0 um fingers lifted the window by about a code and read
* 4.72 dB of NF at ss_hot against 4.69 dB, so the replica keeps the wider fingers.
XMreplica replica replica vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XRoffset t0 replica vss rppd w=1u l={offset_length}

* STRING
XR1 t1 t0 vss rppd w=1u l={unit_length}
XR2 t2 t1 vss rppd w=1u l={unit_length}
XR3 t3 t2 vss rppd w=1u l={unit_length}
XR4 t4 t3 vss rppd w=1u l={unit_length}
XR5 t5 t4 vss rppd w=1u l={unit_length}
XR6 t6 t5 vss rppd w=1u l={unit_length}
XR7 t7 t6 vss rppd w=1u l={unit_length}
XR8 t8 t7 vss rppd w=1u l={unit_length}
XR9 t9 t8 vss rppd w=1u l={unit_length}
XR10 t10 t9 vss rppd w=1u l={unit_length}
XR11 t11 t10 vss rppd w=1u l={unit_length}
XR12 t12 t11 vss rppd w=1u l={unit_length}
XR13 t13 t12 vss rppd w=1u l={unit_length}
XR14 t14 t13 vss rppd w=1u l={unit_length}
XR15 idac t14 vss rppd w=1u l={unit_length}

* BIT INVERTERS
XMn0 code0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp0 code0b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn1 code1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp1 code1b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn2 code2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp2 code2b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn3 code3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp3 code3b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* LEVEL 1, code0
* Code 0 takes VSS. Code n takes the tap n units above the offset's top (t0).
XG1a0 vss a0 code0b code0 vdd vss trim_dac_gate
XG1b0 t1 a0 code0 code0b vdd vss trim_dac_gate
XG1a1 t2 a1 code0b code0 vdd vss trim_dac_gate
XG1b1 t3 a1 code0 code0b vdd vss trim_dac_gate
XG1a2 t4 a2 code0b code0 vdd vss trim_dac_gate
XG1b2 t5 a2 code0 code0b vdd vss trim_dac_gate
XG1a3 t6 a3 code0b code0 vdd vss trim_dac_gate
XG1b3 t7 a3 code0 code0b vdd vss trim_dac_gate
XG1a4 t8 a4 code0b code0 vdd vss trim_dac_gate
XG1b4 t9 a4 code0 code0b vdd vss trim_dac_gate
XG1a5 t10 a5 code0b code0 vdd vss trim_dac_gate
XG1b5 t11 a5 code0 code0b vdd vss trim_dac_gate
XG1a6 t12 a6 code0b code0 vdd vss trim_dac_gate
XG1b6 t13 a6 code0 code0b vdd vss trim_dac_gate
XG1a7 t14 a7 code0b code0 vdd vss trim_dac_gate
XG1b7 idac a7 code0 code0b vdd vss trim_dac_gate

* LEVEL 2, code1
XG2a0 a0 b0 code1b code1 vdd vss trim_dac_gate
XG2b0 a1 b0 code1 code1b vdd vss trim_dac_gate
XG2a1 a2 b1 code1b code1 vdd vss trim_dac_gate
XG2b1 a3 b1 code1 code1b vdd vss trim_dac_gate
XG2a2 a4 b2 code1b code1 vdd vss trim_dac_gate
XG2b2 a5 b2 code1 code1b vdd vss trim_dac_gate
XG2a3 a6 b3 code1b code1 vdd vss trim_dac_gate
XG2b3 a7 b3 code1 code1b vdd vss trim_dac_gate

* LEVEL 3, code2
XG3a0 b0 c0 code2b code2 vdd vss trim_dac_gate
XG3b0 b1 c0 code2 code2b vdd vss trim_dac_gate
XG3a1 b2 c1 code2b code2 vdd vss trim_dac_gate
XG3b1 b3 c1 code2 code2b vdd vss trim_dac_gate

* LEVEL 4, code3
XG4a c0 vpd code3b code3 vdd vss trim_dac_gate
XG4b c1 vpd code3 code3b vdd vss trim_dac_gate

* POWER-DOWN
* With the string unpowered, MP4's leakage runs down it into the replica and holds vpd above
* VSS (0.13 V at ff, 85 C, 1.32 V without the clamp), where M1b still conducts. The clamp takes
* vpd to VSS instead.
XMclamp_vpd vpd powerdown vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends trim_dac
