.subckt steered_cascode y out vb2 gain_on gain_off vdd vss

* SLICES
* A quarter of the single-ended M2 a slice, 3 fingers of 4 um at 49 uA/um (0.76 mA).
* The fixed slice always drains to out. In low gain the three switched slices hand their
* current to their twins, so y keeps its current and impedance and a quarter reaches out.
XM2_fixed out vb2 y vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 pre_layout=0 rfmode=1
+ as=0.81p ad=0.76p ps=4.738u pd=4.38u
XM2_on out gain_on y vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=9 pre_layout=0 rfmode=1
+ as=0.81p ad=0.76p ps=4.738u pd=4.38u                  ; three slices
XM2_twin vss gain_off y vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=9 pre_layout=0 rfmode=1
+ as=0.81p ad=0.76p ps=4.738u pd=4.38u                  ; their twins, to VSS

* GATE LINE DECOUPLING
* A common-gate slice's gate line carries its gate-source current. Each switched line is held
* at its slices by 25 times its gate (about 48 fF), so the decoder's switches sit behind it.
XCon gain_on vss cap_cmim w=28.3u l=28.3u             ; 1.2 pF
XCoff gain_off vss cap_cmim w=28.3u l=28.3u           ; 1.2 pF
.ends steered_cascode
