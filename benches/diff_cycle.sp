Noolin differential tone gain through a cold start, both gain switches, power-down and wake-up

.include circuits/noolin_diff.sp
.include benches/mixer_load_diff.sp
.include benches/diff_codes.sp

.param frequency=7.25g
.param emf={sqrt(2*100*1e-6)}                         ; a side, -30 dBm available from 100 ohm
.param transition=100p
.param tone_lead=3n
.param window_length={40/frequency}
.func bit(code, n) {floor(code/2^n) - 2*floor(code/2^(n+1))}

* SEQUENCE
* The supply ramps in 20 ns with en high, high gain and code_high. Gain goes low with code_low at
* low_edge and high again with code_high at high_edge. en falls at off_edge and rises at
* wake_edge. The tone is off between the windows, where the steps stay long.
.param low_edge=1.2u
.param high_edge=2.4u
.param off_edge=3.6u
.param wake_edge=4.6u

* TONE WINDOWS
* Each window holds 40 periods. The function window opens 1 us after the supply ramp, about
* 0.8 us after the supply current settles at tt. A mode's settled gain is read 1 us after its
* switch, just before the next edge. The wake windows are dense while the bias lines move.
.param start_function=1u
.param start_low_switch={low_edge + 100n}
.param start_low_settled={high_edge - 200n}
.param start_high_switch={high_edge + 100n}
.param start_high_settled={off_edge - 200n}
.param start_wake_1={wake_edge}
.param start_wake_2={wake_edge + 25n}
.param start_wake_3={wake_edge + 50n}
.param start_wake_4={wake_edge + 75n}
.param start_wake_5={wake_edge + 100n}
.param start_wake_6={wake_edge + 125n}
.param start_wake_7={wake_edge + 150n}
.param start_wake_8={wake_edge + 200n}
.param start_wake_9={wake_edge + 250n}
.param start_wake_10={wake_edge + 300n}
.param start_wake_11={wake_edge + 400n}
.param start_wake_12={wake_edge + 500n}
.param start_wake_13={wake_edge + 700n}
.param start_wake_14={wake_edge + 1u}
* $& writes six digits, 10 ps at 5.6 us, so the run goes on past the last window, and the
* windows' measures take their ends by vector name.
.param run_end={start_wake_14 + window_length + 20p}
.csparam frequency={frequency} window_length={window_length} wake_edge={wake_edge} run_end={run_end}
.csparam start_function={start_function} start_low_switch={start_low_switch}
.csparam start_low_settled={start_low_settled} start_high_switch={start_high_switch}
.csparam start_high_settled={start_high_settled}
.csparam start_wake_1={start_wake_1} start_wake_2={start_wake_2} start_wake_3={start_wake_3}
.csparam start_wake_4={start_wake_4} start_wake_5={start_wake_5} start_wake_6={start_wake_6}
.csparam start_wake_7={start_wake_7} start_wake_8={start_wake_8} start_wake_9={start_wake_9}
.csparam start_wake_10={start_wake_10} start_wake_11={start_wake_11}
.csparam start_wake_12={start_wake_12} start_wake_13={start_wake_13}
.csparam start_wake_14={start_wake_14}

* SUPPLIES
* The mixer load keeps its own supply, so i(vdd) is the macro's current alone.
Vdd vdd 0 PWL(0 0 20n {vdd})
Vddm vddm 0 {vdd}

* PINS
* Gain and code change on the same edges, each pin through 1 kOhm as in the other benches.
Vgain gain_drive 0 pwl(0 {vdd} {low_edge} {vdd} {low_edge + transition} 0
+ {high_edge} 0 {high_edge + transition} {vdd})
Rgain gain_drive gain 1k
Vcode0 code0_drive 0 pwl(0 {vdd*bit(code_high, 0)} {low_edge} {vdd*bit(code_high, 0)}
+ {low_edge + transition} {vdd*bit(code_low, 0)} {high_edge} {vdd*bit(code_low, 0)}
+ {high_edge + transition} {vdd*bit(code_high, 0)})
Vcode1 code1_drive 0 pwl(0 {vdd*bit(code_high, 1)} {low_edge} {vdd*bit(code_high, 1)}
+ {low_edge + transition} {vdd*bit(code_low, 1)} {high_edge} {vdd*bit(code_low, 1)}
+ {high_edge + transition} {vdd*bit(code_high, 1)})
Vcode2 code2_drive 0 pwl(0 {vdd*bit(code_high, 2)} {low_edge} {vdd*bit(code_high, 2)}
+ {low_edge + transition} {vdd*bit(code_low, 2)} {high_edge} {vdd*bit(code_low, 2)}
+ {high_edge + transition} {vdd*bit(code_high, 2)})
Vcode3 code3_drive 0 pwl(0 {vdd*bit(code_high, 3)} {low_edge} {vdd*bit(code_high, 3)}
+ {low_edge + transition} {vdd*bit(code_low, 3)} {high_edge} {vdd*bit(code_low, 3)}
+ {high_edge + transition} {vdd*bit(code_high, 3)})
Rcode0 code0_drive code0 1k
Rcode1 code1_drive code1 1k
Rcode2 code2_drive code2 1k
Rcode3 code3_drive code3 1k
Ven en_drive 0 pwl(0 {vdd} {off_edge} {vdd} {off_edge + transition} 0
+ {wake_edge} 0 {wake_edge + transition} {vdd})
Ren en_drive en 1k

* SOURCE AND LOAD
* Two antiphase sources stand in for a balun. The tone is on only through each window and
* the lead ahead of it.
Bsource_p source_p 0 V = {emf}*v(burst)*sin({2*pi*frequency}*time)
Bsource_n source_n 0 V = -v(source_p)
Rsource_p source_p rfin_p 50
Rsource_n source_n rfin_n 50
Xdut rfin_p rfin_n out_p out_n vdd 0 code0 code1 code2 code3 gain en noolin_diff
Xload out_p out_n vddm 0 mixer_load_diff

* WINDOWS
* Each window adds 1 mA into the burst resistor while its tone runs, and a pulse train that
* puts a breakpoint every 4 ps, because ngspice keeps its long steps through a tone that
* starts late. At tt on the schematic, at code 8, the 4 ps steps read the settled gain 0.04 dB
* below 1 ps steps and 0.06 dB below the small-signal gain. The switch and wake errors are
* differences of windows read alike.
.subckt tone_window burst start=0
Iburst 0 burst pulse(0 1m {start - tone_lead} {transition} {transition}
+ {tone_lead + window_length + 20p} 1 1)
Vmark mark 0 pulse(0 1 {start - tone_lead} 4p 4p 4p 16p {floor((tone_lead + window_length)/16p) + 3})
Rmark mark 0 1k
.ends tone_window
Rburst burst 0 1k
Xfunction burst tone_window start={start_function}
Xlow_switch burst tone_window start={start_low_switch}
Xlow_settled burst tone_window start={start_low_settled}
Xhigh_switch burst tone_window start={start_high_switch}
Xhigh_settled burst tone_window start={start_high_settled}
Xwake_1 burst tone_window start={start_wake_1}
Xwake_2 burst tone_window start={start_wake_2}
Xwake_3 burst tone_window start={start_wake_3}
Xwake_4 burst tone_window start={start_wake_4}
Xwake_5 burst tone_window start={start_wake_5}
Xwake_6 burst tone_window start={start_wake_6}
Xwake_7 burst tone_window start={start_wake_7}
Xwake_8 burst tone_window start={start_wake_8}
Xwake_9 burst tone_window start={start_wake_9}
Xwake_10 burst tone_window start={start_wake_10}
Xwake_11 burst tone_window start={start_wake_11}
Xwake_12 burst tone_window start={start_wake_12}
Xwake_13 burst tone_window start={start_wake_13}
Xwake_14 burst tone_window start={start_wake_14}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out_p) v(out_n) v(burst) i(vdd)
tran 2n $&run_end 0 2n

* TONE GAIN OF EACH WINDOW
let vout = v(out_p) - v(out_n)
let w = 2*pi*frequency
let in_phase = vout*cos(w*time)
let quadrature = vout*sin(w*time)
let incident = sqrt(2*100*1e-6)
* meas integrates a window cut short by the end of the run without a word, so the run's end is
* checked first. A failed meas keeps the value it is given here, which the checks below refuse.
* An integral of 1 V s would need 10^8 V at out.
let run_stop = vecmax(time)
foreach name function low_switch low_settled high_switch high_settled wake_1 wake_2 wake_3 wake_4 wake_5 wake_6 wake_7 wake_8 wake_9 wake_10 wake_11 wake_12 wake_13 wake_14
  let t_start = start_$name
  let t_stop = t_start + window_length
  if t_stop gt run_stop
    echo "cycle: the run ends before the $name window does"
    quit 1
  end
  let sum_in_phase = 1
  let sum_quadrature = 1
  let burst_level = 0
  meas tran sum_in_phase integ in_phase from=t_start to=t_stop
  meas tran sum_quadrature integ quadrature from=t_start to=t_stop
  meas tran burst_level avg v(burst) from=t_start to=t_stop
  if abs(sum_in_phase) ge 1
    echo "cycle: no tone measured in the $name window"
    quit 1
  end
  if abs(sum_quadrature) ge 1
    echo "cycle: no tone measured in the $name window"
    quit 1
  end
  if burst_level lt 0.999
    echo "cycle: the tone does not run through the $name window"
    quit 1
  end
  let gain_$name = 20*log10(2*sqrt(sum_in_phase^2 + sum_quadrature^2)/window_length/incident)
end

* FUNCTION
let function_gain_db = gain_function
let gain_high_db = gain_high_settled
let gain_low_db = gain_low_settled
let step_db = gain_high_db - gain_low_db
print function_gain_db gain_high_db gain_low_db step_db

* GAIN SWITCH
let error_low_db = abs(gain_low_switch - gain_low_settled)
let error_high_db = abs(gain_high_switch - gain_high_settled)
let gain_switch_error_db = (error_low_db + error_high_db + abs(error_low_db - error_high_db))/2
print error_low_db error_high_db gain_switch_error_db

* OFF CURRENT, over the 200 ns before en rises
let idd = -i(vdd)
let t_off = wake_edge - 200n
let off_current = -1
meas tran off_current avg idd from=t_off to=wake_edge
if off_current lt -0.5
  echo "cycle: no off current measured"
  quit 1
end
let off_current_ua = off_current*1e6
print off_current_ua

* WAKE TIME
* Against the high mode's settled gain at the same code. The crossing of 1 dB is interpolated
* between the centres of the last window outside and the next one. A gain still outside in the
* last window reads that window's end.
let wake = 0
let error_before = 0
let centre_before = 0
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let delay = start_wake_$index - wake_edge
  let centre = delay + window_length/2
  let error = abs(gain_wake_$index - gain_high_settled)
  let delay_ns = delay*1e9
  let gain_now = gain_wake_$index
  echo "wake window at $&delay_ns ns: gain $&gain_now dB, error $&error dB"
  if error gt 1
    let wake = delay + window_length
  else
    if error_before gt 1
      let wake = centre_before + (centre - centre_before)*(error_before - 1)/(error_before - error)
    end
  end
  let error_before = error
  let centre_before = centre
end
if error gt 1
  echo "cycle: the gain is still outside 1 dB in the last wake window"
end
let wake_us = wake*1e6
print wake_us
.endc
.end
