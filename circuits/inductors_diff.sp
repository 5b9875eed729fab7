* INDUCTOR VALUES OF THE DIFFERENTIAL MACRO
* Each value is one half of a centre-tapped pair; a side's differential inductance is
* l (1 + k). k = 0.6 is a stated coupling of a two-turn-a-side octagon.
.param coupling=0.6
.param inductance_ls_half=0.8n
.param inductance_l2_side=3.0n                 ; turns x against s so that M1b lies opposite M1a's product
.param inductance_ld_half=1.75n
.param inductance_lo_half=5.0n
