.subckt pd_aux_diff x vpd vss
XM1b x gate vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1 pre_layout=0 rfmode=1
+ as=0.289p ad=0.162p ps=2.38u pd=1.23u                   ; 0.43 of the single-ended M1b, picks 6 and 3 at tt

* GATE FEED
* Cc is over 100 times M1b's gate (about 3.6 fF), and Rg (Cc + Cg) is 9.8 ns at tt, so the gate
* follows x at 7.25 GHz and at the 100 MHz difference tone as in the single-ended feed.
XCc x gate cap_cmim w=18.3u l=18.3u                   ; 0.5 pF
XRg gate vpd vss rppd w=0.5u l=38u                    ; 19.4 kOhm at tt
.ends pd_aux_diff
