Noolin start-up from a slow and a fast supply ramp

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

.param ramp=20u

* SUPPLIES
* The mixer load keeps its own supply, so i(vdd) is the macro's current alone.
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vddm vddm 0 {vdd}

* PORT AND LOAD
Rport rfin 0 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vdd)

* SLOW RAMP
tran 10n 40u 0 20n
let idd = -i(vdd)
meas tran current_slow find idd at=30u
meas tran final_slow avg idd from=38u to=40u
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
tran 1n 20.01u 0 20n
let idd = -i(vdd)
meas tran current_fast find idd at=10.01u
meas tran final_fast avg idd from=18.01u to=20.01u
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
