.include cg_pair.sp
.include pd_aux_diff.sp
.include steered_cascode.sp
.include gain_decoder.sp
.include bias_gen.sp
.include trim_dac.sp

.subckt noolin_diff_core rfin_p rfin_n s_p s_n x_p x_n y_p y_n out_p out_n vpd vdd vss
+ code0 code1 code2 code3 gain en

* RF PATH
XCin_p rfin_p s_p cap_cmim w=57.7u l=57.7u             ; 5 pF
XCin_n rfin_n s_n cap_cmim w=57.7u l=57.7u
Xcg s_p s_n x_p x_n vb1 vss cg_pair
Xpd_p x_p vpd vss pd_aux_diff
Xpd_n x_n vpd vss pd_aux_diff
Xsteer_p y_p out_p vb2 gain_on gain_off vdd vss steered_cascode
Xsteer_n y_n out_n vb2 gain_on gain_off vdd vss steered_cascode
XRo_p out_p vss vss rppd w=2u l=2.5u                    ; 370 ohm
XRo_n out_n vss vss rppd w=2u l=2.5u

* VB2 DECOUPLING
* The fixed slices of both sides and the difference tone of both halves meet on vb2.
XCdec_vb2 vb2 vss cap_cmim w=57.7u l=57.7u              ; 5 pF, 0.3 ohm at 100 MHz

* WIRE LOADS
* Estimates until the core is drawn, from the single-ended extraction's wiring at each node.
Cwire_s_p s_p vss 20f
Cwire_s_n s_n vss 20f
Cwire_x_p x_p vss 10f
Cwire_x_n x_n vss 10f
Cwire_y_p y_p vss 20f
Cwire_y_n y_n vss 20f
Cwire_out_p out_p vss 10f
Cwire_out_n out_n vss 10f

* BIAS, TRIM AND GAIN
Xbias vdd vss en powerdown vb1 vb2 idac bias_gen
Xdac vdd vss powerdown idac code0 code1 code2 code3 vpd trim_dac
Xdecoder gain en vb2 gain_on gain_off vdd vss gain_decoder
.ends noolin_diff_core
