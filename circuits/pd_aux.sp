.subckt pd_aux x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=16u l=0.13u ng=8   ; 0.83 mA and gm 6 mS at the default code, past its g3 zero

* GATE FEED
* Cc is over 20 times M1b's gate capacitance, and Rg (Cc + Cg) is 9 ns, so the gate
* follows x at 7.25 GHz and at the 100 MHz difference tone.
XCc x gate cap_cmim w=18.3u l=18.3u                   ; 0.5 pF
XRg gate vpd vss rppd w=0.5u l=38u                    ; 18 kOhm
.ends pd_aux
