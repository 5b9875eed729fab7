Noolin differential supply power in each mode at its code

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp
.include benches/diff_codes.sp
.csparam code_high_value={code_high}
.csparam code_low_value={code_low}

* SUPPLIES
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddm vddm 0 {vdd}

* PORTS AND LOAD
Rport_p rfin_p 0 50
Rport_n rfin_n 0 50
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1

foreach gain_value 1 0
  alterparam gain_mode = $gain_value
  if $gain_value = 1
    set mode_name = high
    set code_now = "$&code_high_value"
  else
    set mode_name = low
    set code_now = "$&code_low_value"
  end
  alterparam code = $code_now
  reset
  save v(vdd) i(vdd)

  * The supply ramps from 0 V, so the operating point is reached through the start-up.
  * A failed meas keeps the value it is given here, which the check below refuses.
  tran 10n 20u 0 50n
  let idd = -i(vdd)
  let current = 0
  let supply = 0
  meas tran current avg idd from=16u to=20u
  meas tran supply avg v(vdd) from=16u to=20u
  * avg shortens its window to the run's end, so a run cut short must stop the bench
  let end_time = vecmax(time)
  if end_time lt 19.99e-6
    echo "power: the $mode_name mode's run ends before its window does"
    quit 1
  end
  if current le 0
    echo "power: no supply current measured in the $mode_name mode"
    quit 1
  end
  if supply le 0
    echo "power: no supply voltage measured in the $mode_name mode"
    quit 1
  end
  let idd_ma = current*1e3
  let power_mw = current*supply*1e3
  if $gain_value = 1
    set idd_high = "$&idd_ma"
    set power_high = "$&power_mw"
  else
    set idd_low = "$&idd_ma"
    set power_low = "$&power_mw"
  end
  echo "$mode_name mode, code $code_now: $&idd_ma mA, $&power_mw mW"
  destroy all
end

let idd_high_ma = $idd_high
let idd_low_ma = $idd_low
let power_high_mw = $power_high
let power_low_mw = $power_low
print idd_high_ma idd_low_ma power_high_mw power_low_mw
.endc
.end
