* Circuit of every trim deck. The deck that includes it supplies noolin_core, either the
* extracted core or the Verilog-A model behind its wrapper, and the inductor, mixer_load and
* code cells.

* SUPPLIES
Vdd vdd 0 {vdd}
Vmixer vddm 0 {vdd}

* CORE, every signal pin through a zero-volt sense source
Xcore rfin_pin s_pin x_pin y_pin out_pin vpd vdd_pin 0 code0 code1 code2 code3 en noolin_core
Vsense_r rfin rfin_pin dc 0
Vsense_s s s_pin dc 0
Vsense_x x x_pin dc 0
Vsense_y y y_pin dc 0
Vsense_o out out_pin dc 0
Vsense_dd vdd vdd_pin dc 0
Ven en 0 {vdd}

* INDUCTORS, rail ends on bench sources
XLs s ls_return inductor l={inductance_ls}
Vls ls_return 0 dc 0
XL2 x y inductor l={inductance_l2}
XLd ld_return y inductor l={inductance_ld}
Vld ld_return vdd dc 0
XLo out lo_return inductor l={inductance_lo}
Vlo lo_return 0 dc 0

* LOAD
Xmixer out vddm 0 mixer_load

* SOURCE, two tones of tone_dbm available power each from 50 ohm
.param tone_dbm=-20
.param tone_amplitude={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
Vtone1 tone1 0 dc 0 sin(0 {tone_amplitude} 7.2g) ac 1
Vtone2 tone2 tone1 dc 0 sin(0 {tone_amplitude} 7.3g) ac 0
* noisy=0 leaves the source's own noise out of .noise, so inoise is the core's input noise alone
Rsource tone2 rfin 50 noisy=0

* INJECTION PORTS, open at DC
Iport_s 0 s dc 0 ac 0
Iport_x 0 x dc 0 ac 0
Iport_y 0 y dc 0 ac 0
Iport_o 0 out dc 0 ac 0

* FORCING OF VPD, open unless M1b is swept
* The forcing source rides on Ld's return, so one sweep moves M1b's gate and drain together.
Vforce force ld_return dc 0
Rforce force vpd 1e12
