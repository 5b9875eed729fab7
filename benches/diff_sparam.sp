Noolin differential S-parameters, gain, gain step and match over both modes and every code

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* PORTS AND LOAD
Vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfin_n 0 dc 0 ac 1 180 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
Cblock_p port3 out_p 1                               ; ideal DC blocks in front of ports 3 and 4
Cblock_n port4 out_n 1
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1
set gain_worst = 1000
set step_lowest = 1000
set step_highest = -1000
set sdd11_high_worst = -1000
set sdd11_low_worst = -1000
set k_dd_worst = 1e9
set delta_dd_worst = 0
set k_cc_worst = 1e9
set delta_cc_worst = 0
set sp_done = ( )
set ac_done = ( )
set step_done = ( )

foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach gain_value 1 0
    alterparam code = $code_value
    alterparam gain_mode = $gain_value
    reset
    set mode_name = low
    if $gain_value = 1
      set mode_name = high
    end

    * STABILITY, ports 3 and 4 beside the mixer load
    sp lin 79 0.5g 20g

    * MIXED-MODE TWO-PORTS
    * Ports 1 and 2 form the input pair and ports 3 and 4 the output pair. All four ports are
    * 50 ohm, so the mixed-mode matrix is the 4-port matrix turned by the orthonormal pair
    * transform, with 100 ohm for the differential and 25 ohm for the common mode, and no
    * renormalisation enters these sums.
    let sdd11 = (S_1_1 - S_1_2 - S_2_1 + S_2_2)/2
    let sdd12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4)/2
    let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
    let sdd22 = (S_3_3 - S_3_4 - S_4_3 + S_4_4)/2
    let scc11 = (S_1_1 + S_1_2 + S_2_1 + S_2_2)/2
    let scc12 = (S_1_3 + S_1_4 + S_2_3 + S_2_4)/2
    let scc21 = (S_3_1 + S_3_2 + S_4_1 + S_4_2)/2
    let scc22 = (S_3_3 + S_3_4 + S_4_3 + S_4_4)/2
    let delta_dd = mag(sdd11*sdd22 - sdd12*sdd21)
    let rollett_dd = (1 - mag(sdd11)^2 - mag(sdd22)^2 + delta_dd^2)/(2*mag(sdd12*sdd21))
    let delta_cc = mag(scc11*scc22 - scc12*scc21)
    let rollett_cc = (1 - mag(scc11)^2 - mag(scc22)^2 + delta_cc^2)/(2*mag(scc12*scc21))
    let k_dd_code = vecmin(rollett_dd)
    let delta_dd_code = vecmax(delta_dd)
    let k_cc_code = vecmin(rollett_cc)
    let delta_cc_code = vecmax(delta_cc)
    if k_dd_code < $k_dd_worst
      set k_dd_worst = "$&k_dd_code"
    end
    if delta_dd_code > $delta_dd_worst
      set delta_dd_worst = "$&delta_dd_code"
    end
    if k_cc_code < $k_cc_worst
      set k_cc_worst = "$&k_cc_code"
    end
    if delta_cc_code > $delta_cc_worst
      set delta_cc_worst = "$&delta_cc_code"
    end
    set sp_done = ( $sp_done $&k_dd_code )
    set k_dd_now = "$&k_dd_code"
    set delta_dd_now = "$&delta_dd_code"
    set k_cc_now = "$&k_cc_code"
    set delta_cc_now = "$&delta_cc_code"
    destroy all

    * GAIN AND MATCH, the mixer load alone at out_p and out_n
    * Each port source keeps its 50 ohm and the two drive 1 V at 0 and 180 degrees, so the
    * incident differential wave is 1 V and Sdd11 = v(rfin_p) - v(rfin_n) - 1.
    alter Cblock_p = 1e-21
    alter Cblock_n = 1e-21
    ac lin 26 6g 8.5g
    let incident = 1
    let gain = mag(v(out_p) - v(out_n))/incident
    let gain_code = vecmin(db(gain))
    let sdd11_code = vecmax(db(mag(v(rfin_p) - v(rfin_n) - incident)))
    set ac_done = ( $ac_done $&gain_code )
    if $gain_value = 1
      * compose reads a minus sign between values as a subtraction, so the high mode's gain is
      * carried to the low mode's run as a magnitude.
      set gain_high = ( $&gain )
      if gain_code < $gain_worst
        set gain_worst = "$&gain_code"
      end
      if sdd11_code > $sdd11_high_worst
        set sdd11_high_worst = "$&sdd11_code"
      end
      echo "code $code_value $mode_name: gain $&gain_code dB, Sdd11 $&sdd11_code dB, k_dd $k_dd_now, delta_dd $delta_dd_now, k_cc $k_cc_now, delta_cc $delta_cc_now"
    else
      if sdd11_code > $sdd11_low_worst
        set sdd11_low_worst = "$&sdd11_code"
      end

      * GAIN STEP, against the high mode's run of the same code
      compose gain_high_mode values $gain_high
      let step_db = db(gain_high_mode/gain)
      let step_lowest_code = vecmin(step_db)
      let step_highest_code = vecmax(step_db)
      set step_done = ( $step_done $&step_lowest_code )
      if step_lowest_code < $step_lowest
        set step_lowest = "$&step_lowest_code"
      end
      if step_highest_code > $step_highest
        set step_highest = "$&step_highest_code"
      end
      echo "code $code_value $mode_name: gain $&gain_code dB, step $&step_lowest_code to $&step_highest_code dB, Sdd11 $&sdd11_code dB, k_dd $k_dd_now, delta_dd $delta_dd_now, k_cc $k_cc_now, delta_cc $delta_cc_now"
      unset gain_high
    end
    destroy all
  end
end

* RUN COUNT
* Every analysis starts with no plot left, so a failed one leaves its vectors undefined and
* the worst values untouched. The deck stops unless every code and mode ran.
if $#sp_done < 32
  echo "sparam: $#sp_done of 32 S-parameter runs finished"
  quit 1
end
if $#ac_done < 32
  echo "sparam: $#ac_done of 32 gain runs finished"
  quit 1
end
if $#step_done < 16
  echo "sparam: $#step_done of 16 gain steps found"
  quit 1
end

let gain_min_db = $gain_worst
let step_min_db = $step_lowest
let step_max_db = $step_highest
let sdd11_high_max_db = $sdd11_high_worst
let sdd11_low_max_db = $sdd11_low_worst
let k_dd_min = $k_dd_worst
let delta_dd_max = $delta_dd_worst
let k_cc_min = $k_cc_worst
let delta_cc_max = $delta_cc_worst
print gain_min_db step_min_db step_max_db sdd11_high_max_db sdd11_low_max_db
print k_dd_min delta_dd_max k_cc_min delta_cc_max
.endc
.end
