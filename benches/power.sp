Noolin supply power at the default code

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* SUPPLIES
Vdd vdd 0 PWL(0 0 1u {vdd})
Vddm vddm 0 {vdd}

* PORT AND LOAD
Rport rfin 0 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) i(vdd)

* The supply ramps from 0 V, so the operating point is reached through the start-up.
tran 10n 20u 0 50n
let idd = -i(vdd)
meas tran current avg idd from=16u to=20u
meas tran supply avg v(vdd) from=16u to=20u
let idd_ma = current*1e3
let power_mw = current*supply*1e3
print idd_ma power_mw
.endc
.end
