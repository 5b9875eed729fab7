Noolin differential start-up from a slow and a fast supply ramp

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/code.sp
.include benches/enable.sp
.include benches/gain.sp
.include benches/diff_codes.sp
.csparam code_high_value={code_high}

.param ramp=20u

* SUPPLIES
* The mixer load keeps its own supply, so i(vdd) is the macro's current alone.
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vddm vddm 0 {vdd}

* PORTS AND LOAD
Rport_p rfin_p 0 50
Rport_n rfin_n 0 50
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

.control
set num_threads=1

* HIGH GAIN AT ITS CODE
* reset drops what option has set, so the options follow each reset.
alterparam code = $&code_high_value
reset
option method=gear reltol=1e-4
save i(vdd)

* SLOW RAMP
* A failed meas keeps the value it is given here, -1 A, which the checks below refuse.
tran 10n 40u 0 20n
let idd = -i(vdd)
let current_slow = -1
let final_slow = -1
meas tran current_slow find idd at=30u
meas tran final_slow avg idd from=38u to=40u
* avg shortens its window to the run's end, so a run cut short must stop the bench
let end_slow = vecmax(time)
if end_slow lt 39.99e-6
  echo "startup: the slow-ramp run ends before its final window does"
  quit 1
end
if current_slow lt -0.5
  echo "startup: no supply current measured 10 us after the slow ramp"
  quit 1
end
if final_slow lt -0.5
  echo "startup: no final supply current measured after the slow ramp"
  quit 1
end
if final_slow le 0
  echo "startup: the final supply current after the slow ramp is not positive, so it has no band"
  quit 1
end
* last sample outside the 5% band; abs keeps a zero from printing as -0
let outside = abs(idd - final_slow) gt 0.05*final_slow
let last = vecmax(outside*time)
let settle_slow_us = abs(last - 20u)*(last gt 20u)*1e6
let idd_slow_ma = current_slow*1e3
let final_slow_ma = final_slow*1e3
print idd_slow_ma final_slow_ma settle_slow_us
* The next transient opens a new plot, so the slow figures travel in variables.
set idd_slow_value = "$&idd_slow_ma"
set settle_slow_value = "$&settle_slow_us"

* FAST RAMP
alterparam ramp=10n
reset
option method=gear reltol=1e-4
save i(vdd)
tran 1n 20.01u 0 20n
let idd = -i(vdd)
let current_fast = -1
let final_fast = -1
meas tran current_fast find idd at=10.01u
meas tran final_fast avg idd from=18.01u to=20.01u
let end_fast = vecmax(time)
if end_fast lt 20.009e-6
  echo "startup: the fast-ramp run ends before its final window does"
  quit 1
end
if current_fast lt -0.5
  echo "startup: no supply current measured 10 us after the fast ramp"
  quit 1
end
if final_fast lt -0.5
  echo "startup: no final supply current measured after the fast ramp"
  quit 1
end
if final_fast le 0
  echo "startup: the final supply current after the fast ramp is not positive, so it has no band"
  quit 1
end
let outside = abs(idd - final_fast) gt 0.05*final_fast
let last = vecmax(outside*time)
let settle_fast_us = abs(last - 10n)*(last gt 10n)*1e6
let idd_fast_ma = current_fast*1e3
let final_fast_ma = final_fast*1e3
print idd_fast_ma final_fast_ma settle_fast_us

* WORST OF THE TWO
let idd_slow_ma = $idd_slow_value
let settle_slow_us = $settle_slow_value
let idd_ma = (idd_slow_ma + idd_fast_ma - abs(idd_slow_ma - idd_fast_ma))/2
let settle_us = (settle_slow_us + settle_fast_us + abs(settle_slow_us - settle_fast_us))/2
print idd_ma settle_us
.endc
.end
