* INDUCTOR VALUES OF THE MACRO
* The trim benches place the same inductors with their rail ends on bench sources, so the
* values live here once.
.param inductance_ls=2.35n                           ; 3.4 mV DC drop, sized for S11 at 6.0 GHz at fast, 85 C, 1.32 V
.param inductance_l2=1.1n                            ; tuned for the post-distortion, 1.0 nH read 3.4 dB of improvement
.param inductance_ld=1.4n                            ; 5.1 mV DC drop at the default code
.param inductance_lo=6n                              ; 11 mV DC drop, tuned with M1b for the post-distortion
