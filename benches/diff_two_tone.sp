Noolin differential two-tone in each mode at its code, its neighbours and code 0

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp
.include benches/diff_codes.sp
.csparam code_high_value={code_high}
.csparam code_low_value={code_low}

* The corner's gear integration leaves a spurious third-order product, so the two-tone
* runs the trapezoidal rule, as the single-ended two-tones do.
.options method=trap

* Tones at 7.2 and 7.3 GHz, each of pin dBm available from the 100 ohm differential source
.param frequency=7.2g
.param pin=-20
.param emf={sqrt(8*100*1e-3*pow(10, pin/10))/2}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
* Two antiphase sources of half the differential emf stand in for an ideal balun.
Vtone1_p tone1_p 0 dc 0 sin(0 {emf} {frequency})
Vtone2_p tone2_p tone1_p dc 0 sin(0 {emf} {frequency + 100meg})
Vtone1_n tone1_n 0 dc 0 sin(0 {-emf} {frequency})
Vtone2_n tone2_n tone1_n dc 0 sin(0 {-emf} {frequency + 100meg})
Rsource_p tone2_p rfin_p 50
Rsource_n tone2_n rfin_n 50
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* EACH MODE AT ITS CODE, ITS NEIGHBOURS AND CODE 0
foreach gain_value 1 0
  alterparam gain_mode = $gain_value
  if $gain_value = 1
    set mode_name = high
    let pick = code_high_value
  else
    set mode_name = low
    let pick = code_low_value
  end
  let below = pick - 1
  let above = pick + 1
  set pick_code = "$&pick"
  set below_code = "$&below"
  set above_code = "$&above"
  foreach code_now $pick_code $below_code $above_code 0
    alterparam code = $code_now
    reset
    save v(out_p) v(out_n)
    * 2 ns of settling and a coherent 10 ns window behind it. At 2 ps steps code 0 in high
    * gain read 1.4 dB low, while 1 ps and 0.5 ps steps agree within 0.02 dB.
    tran 1p 12n 0 1p
    let out = v(out_p) - v(out_n)
    wrdata two_tone_{$mode_name}_code{$code_now}.txt out
    echo "two-tone $mode_name code $code_now written"
  end
end
echo "pick_high = $&code_high_value"
echo "pick_low = $&code_low_value"
rusage time
echo "diff two-tone done"
.endc
.end
