* INDUCTOR VALUES OF THE MACRO
* The trim benches place the same inductors with their rail ends on bench sources, so the
* values live here once.
.param inductance_ls=2.1n                            ; 3.1 mV DC drop, 2.25 nH read 0.01 dB more NF at ss_hot
.param inductance_l2=1.1n                            ; tuned for the post-distortion, 1.0 nH read 3.4 dB of improvement
.param inductance_ld=1.4n                            ; 5.1 mV DC drop at the default code
.param inductance_lo=6n                              ; 11 mV DC drop, tuned with M1b for the post-distortion
