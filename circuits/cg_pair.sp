.subckt cg_pair s_p s_n x_p x_n vb1 vss
XM1a_p x_p gate_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=32 pre_layout=0 rfmode=1
+ as=0.768p ad=0.768p ps=4.437u pd=4.437u               ; 56% of the single-ended M1a, 1.6 mA at 10 uA/um
XM1a_n x_n gate_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=32 pre_layout=0 rfmode=1
+ as=0.768p ad=0.768p ps=4.437u pd=4.437u

* CROSS-COUPLING
* Cx against about 210 fF of gate gives A = Cx/(Cx + Cgs) near 0.88. Each side then matches at
* gm (1 + A), and M1a's share of F - 1 falls by about 1/(1 + A), 0.53. Its cubic current grows
* by (1 + A)^2, 3.5 times for the same fundamental, which costs M1a 5.5 dB of IIP3 against the
* 3 dB that the pair gains, and M1b is sized for that product.
XCx_p gate_p s_n cap_cmim w=33u l=33u                    ; 1.6 pF
XCx_n gate_n s_p cap_cmim w=33u l=33u

* GATE FEEDS
* 5 kOhm puts its noise 30 dB under the source's through the gate's 20 ohm at 7.25 GHz.
XRg_p gate_p vb1 vss rppd w=0.5u l=9.6u                ; 5 kOhm
XRg_n gate_n vb1 vss rppd w=0.5u l=9.6u

* VB1 DECOUPLING
XCdec vb1 vss cap_cmim w=40.8u l=40.8u                 ; 2.5 pF, holds the feeds' far end
.ends cg_pair
