.subckt pd_aux x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=2 pre_layout=0 rfmode=1
+ as=0.34p ad=0.19p ps=2.68u pd=1.38u                     ; past its g3 zero, best code 10 at tt

* GATE FEED
* Cc is over 80 times M1b's gate capacitance (about 4.2 fF), and Rg (Cc + Cg) is 9.9 ns at tt
* and 8.0 ns at ff_cold, so the gate follows x at 7.25 GHz and at the 100 MHz difference tone.
XCc x gate cap_cmim w=18.3u l=18.3u                   ; 0.5 pF
XRg gate vpd vss rppd w=0.5u l=38u                    ; 19.4 kOhm at tt, 17.4 kOhm at ff_cold
.ends pd_aux
