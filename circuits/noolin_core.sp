.include cg_stage.sp
.include pd_aux.sp
.include folded_cascode.sp
.include bias_gen.sp
.include trim_dac.sp

.subckt noolin_core rfin s x y out vpd vdd vss code0 code1 code2 code3 en

* RF PATH
* There is no C2 at y. M2's source and the wiring already put about 100 fF there, more than the
* pi-network wants, and every 20 fF added costs 0.1 dB of NF.
XCin rfin s cap_cmim w=57.7u l=57.7u                  ; 5 pF
Xcg s x vb1 vss cg_stage
Xpd x vpd vss pd_aux
Xfc y out vb2 vdd vss folded_cascode
XRo out vss vss rppd w=2u l=1.9u                      ; 280 ohm

* BIAS AND TRIM
Xbias vdd vss en powerdown vb1 vb2 idac bias_gen
Xdac vdd vss powerdown idac code0 code1 code2 code3 vpd trim_dac
.ends noolin_core
