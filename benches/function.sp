Noolin tone gain after a cold start of the supply

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp
.include benches/enable.sp

* The bias settles within 0.2 us of the supply ramp. The tone starts at 400 ns and is
* read over 40 whole periods from 410 ns.
.param tone_start=400n
.param frequency=7.25g
.param emf={2*sqrt(2*50*1e-6)}                        ; -30 dBm available from 50 ohm

* SUPPLIES
Vdd vdd 0 PWL(0 0 20n {vdd})
Vddm vddm 0 {vdd}

* SOURCE AND LOAD
Vsource source 0 dc 0 sin(0 {emf} {frequency} {tone_start})
Rsource source rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

* STEP CONTROL
* ngspice sets no breakpoint for a delayed sine and keeps its long steps through the
* tone. This pulse train puts a breakpoint every 2 ps from the tone's start on, so the
* steps stay near 1 ps while the tone runs and long before it.
Vmark mark 0 pulse(0 1 {tone_start} 2p 2p 2p 8p)
Rmark mark 0 1k

.control
set num_threads=1
save v(out) i(Vdd)
tran 10n 416n 0

* SUPPLY CURRENT BEFORE THE TONE
meas tran idle_current avg i(Vdd) from=350n to=400n
let supply_ma = -idle_current*1e3

* TONE AMPLITUDE
let w = 2*pi*7.25e9
let in_phase = v(out)*cos(w*time)
let quadrature = v(out)*sin(w*time)
let t_start = 410n
let t_stop = t_start + 40/7.25e9
meas tran sum_in_phase integ in_phase from=$&t_start to=$&t_stop
meas tran sum_quadrature integ quadrature from=$&t_start to=$&t_stop
let amplitude = 2*sqrt(sum_in_phase^2 + sum_quadrature^2)/(t_stop - t_start)
let incident = sqrt(2*50*1e-6)
let gain_db = 20*log10(amplitude/incident)
print supply_ma gain_db
.endc
.end
