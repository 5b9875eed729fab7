Noolin differential mode conversion at each mode's code

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp
.include benches/diff_codes.sp
.csparam code_high_value={code_high}
.csparam code_low_value={code_low}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* PORTS AND LOAD
Vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfin_n 0 dc 0 ac 0 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
Cblock_p port3 out_p 1                               ; ideal DC blocks in front of ports 3 and 4
Cblock_n port4 out_n 1
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1
set conversion_worst = -1000
set sp_done = ( )

* The mismatch draw is made once as the deck is read, and alterparam with reset keeps it, so
* both modes see the same sample.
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
  sp lin 26 6g 8.5g

  * MODE CONVERSION
  * All four ports are 50 ohm, so the mixed-mode terms are plain sums of the 4-port matrix.
  * Sdc21 is the differential output for a common-mode input. Without mismatch it is a
  * rounding residue that may be exactly 0, so its magnitude is floored at 1e-30.
  let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2)/2
  let sdc21 = (S_3_1 + S_3_2 - S_4_1 - S_4_2)/2
  let conversion = mag(sdc21)
  let conversion = conversion + (conversion lt 1e-30)*(1e-30 - conversion)
  let conversion_db = 20*log10(conversion) - db(sdd21)
  let conversion_code = vecmax(conversion_db)
  let sdd21_code = vecmin(db(sdd21))
  set sp_done = ( $sp_done $&conversion_code )
  if conversion_code > $conversion_worst
    set conversion_worst = "$&conversion_code"
  end
  echo "$mode_name mode, code $code_now: Sdd21 at least $&sdd21_code dB, Sdc21 less Sdd21 at most $&conversion_code dB"
  destroy all
end

* RUN COUNT
* A failed analysis leaves its vectors undefined and the worst value untouched.
if $#sp_done < 2
  echo "balance: $#sp_done of 2 S-parameter runs finished"
  quit 1
end

let mode_conversion_db = $conversion_worst
print mode_conversion_db
.endc
.end
