Noolin S-parameters, gain and match over every code

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* PORTS AND LOAD
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Cblock port2 out 1                                   ; ideal DC block in front of port 2
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1
set gain_worst = 1000
set s11_worst = -1000
set k_worst = 1e9
set delta_worst = 0

foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_value
  reset

  * STABILITY, port 2 beside the mixer load
  sp lin 79 0.5g 20g
  let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
  let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2)/(2*mag(S_1_2*S_2_1))
  let k_code = vecmin(rollett)
  let delta_code = vecmax(delta)
  if k_code < $k_worst
    set k_worst = "$&k_code"
  end
  if delta_code > $delta_worst
    set delta_worst = "$&delta_code"
  end
  set k_now = "$&k_code"
  set delta_now = "$&delta_code"

  * GAIN AND MATCH, the mixer load alone at out
  * The port source keeps its 50 ohm, so the incident wave is 0.5 V and S11 = 2 v(rfin) - 1.
  alter Cblock = 1e-21
  ac lin 26 6g 8.5g
  let gain_code = vecmin(db(mag(v(out))/0.5))
  let s11_code = vecmax(db(mag(2*v(rfin) - 1)))
  if gain_code < $gain_worst
    set gain_worst = "$&gain_code"
  end
  if s11_code > $s11_worst
    set s11_worst = "$&s11_code"
  end
  echo "code $code_value: gain $&gain_code dB, S11 $&s11_code dB, k $k_now, delta $delta_now"

  destroy all
end

let gain_min_db = $gain_worst
let s11_max_db = $s11_worst
let k_min = $k_worst
let delta_max = $delta_worst
print gain_min_db s11_max_db k_min delta_max
.endc
.end
