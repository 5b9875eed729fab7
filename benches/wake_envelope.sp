Noolin tone envelope through the wake-up from en

.include circuits/noolin.sp
.include benches/mixer_load.sp
.include benches/code.sp

* The tone runs from tone_start, and en rises at edge. The gain is read over 40 periods every
* 20 ns from the edge to span after it.
.param tone_start=5n
.param edge=20n
.param span=1u
.param frequency=7.25g
.csparam edge={edge}
.csparam span={span}
.param emf={2*sqrt(2*50*1e-6)}                        ; -30 dBm available from 50 ohm

* The whole microsecond carries the tone, so the trapezoidal rule keeps its amplitude at 8 ps
* steps, where gear would damp it.
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* EN, held low through the operating point
Ven_edge en_drive en_hold pwl(0 0 {edge} 0 {edge + 100p} {vdd})
Ven_hold en_hold 0 dc {vdd}
Ren en_drive en 1k

* SOURCE AND LOAD
Vsource source 0 dc 0 sin(0 {emf} {frequency} {tone_start}) ac 1
Rsource source rfin 50
Xdut rfin out vdd 0 code0 code1 code2 code3 en noolin
Xload out vddm 0 mixer_load

.control
set num_threads=1

* SETTLED GAIN, en high
ac lin 1 7.25g 7.25g
let settled_gain_db = db(mag(v(out))/0.5)
print settled_gain_db
set settled_gain = "$&settled_gain_db"
destroy all

* TONE THROUGH THE WAKE-UP
alter ven_hold dc = 0
save v(out)
* $& writes six digits, 10 ps at 1 us, so the run goes on past the last window, and the
* windows' measures take their ends by vector name.
let t_stop = edge + span + 40/7.25e9 + 20p
tran 8p $&t_stop 0 8p

let w = 2*pi*7.25e9
let in_phase = v(out)*cos(w*time)
let quadrature = v(out)*sin(w*time)
let incident = sqrt(2*50*1e-6)
let settled_gain_db = $settled_gain
let delay = 0
while delay le span + 1n
  let t_start = edge + delay
  let t_end = t_start + 40/7.25e9
  meas tran sum_in_phase integ in_phase from=t_start to=t_end
  meas tran sum_quadrature integ quadrature from=t_start to=t_end
  let gain_db = 20*log10(2*sqrt(sum_in_phase^2 + sum_quadrature^2)/(t_end - t_start)/incident)
  let nanoseconds = floor(delay*1e9 + 0.5)
  echo "gain_db_$&nanoseconds = $&gain_db"
  let delay = delay + 20n
end
echo "wake envelope done"
.endc
.end
