* INDUCTOR VALUES OF THE MACRO
* The trim benches place the same inductors with their rail ends on bench sources, so the
* values live here once.
.param inductance_ls=2.25n                           ; 3.3 mV DC drop
.param inductance_l2=1.1n                            ; tuned for the post-distortion, 1.0 nH read 3.4 dB of improvement
.param inductance_ld=1.4n                            ; 5.1 mV DC drop at the default code
.param inductance_lo=9n                              ; turns M2's product against M1b's, 12 nH read 4.84 dB of improvement
