.subckt gain_decoder gain en vb2 gain_on gain_off vdd vss

* SELECTS
* high = gain and en, low = (not gain) and en. Both come from one edge of gain, a gate
* apart, so that the two lines of a side swap together.
XMgain_n gain_bar gain vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgain_p gain_bar gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhigh_n1 high_bar gain stack_high vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhigh_n2 stack_high en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhigh_p1 high_bar gain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhigh_p2 high_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlow_n1 low_bar gain_bar stack_low vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlow_n2 stack_low en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlow_p1 low_bar gain_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlow_p2 low_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhigh_inv_n high high_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhigh_inv_p high high_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlow_inv_n low low_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlow_inv_p low low_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* LINE DRIVERS
* Each is an inverter whose low rail is vb2, so a selected line sits at vb2 and the other at VDD.
* A falling line empties its 1.2 pF into vb2 and reaches it in about 30 ns at tt, because the
* rising line draws nothing from vb2 (note on the gain lines' charge).
XMon_n gain_on high vb2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMon_p gain_on high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMoff_n gain_off low vb2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMoff_p gain_off low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends gain_decoder
